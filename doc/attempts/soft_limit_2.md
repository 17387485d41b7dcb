# soft_limit, attempt 2: a separate bias for the K switch

What changed: the K switch's current was taken from a small beta multiplier of its own in
place of `ibias_k`: a PMOS pair of 80u/1u and 320u/1u in weak inversion at about 2 uA, an rppd
resistor of 1u by 115u, an NMOS mirror of 2u/8u and a start-up leg, with the aim of a
current that follows the segment's threshold more closely than the main bias does.

Run: the bias alone in a scratch deck under `signoff sim` at the three corners of the lock
and the four crossings of `corners/crossings.toml`. The scratch configuration and its run
folders were not kept.

| corner | main bias, ibias_k | separate bias |
|---|---|---|
| tt | 1.875 uA | 1.82 uA |
| ss_cold | 1.18 uA | 1.27 uA |
| ff_hot | 2.65 uA | 2.43 uA |
| ss_cold_hv | 1.27 uA | 1.35 uA |
| ff_hot_lv | 2.54 uA | 2.35 uA |
| ss_hot_bcs | 2.40 uA | 2.27 uA |
| ff_cold_wcs | 1.42 uA | 1.42 uA |

Figure: the separate bias spreads 1.91 times from ss_cold to ff_hot against 2.25 for the main
bias, while a flat swing needs about 1.84. The gain was too small for the area and the second
start-up circuit, so the oscillation was not run with it. Missed. A current of the same kind
(proportional to temperature over rppd) cannot flatten the swing by itself; a share that
falls with temperature is needed.
