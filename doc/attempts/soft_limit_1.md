# soft_limit, attempt 1: a wider K pair in weak inversion

What changed: the K pair (xmk_a, xmk_b) and its replica (xmk_rep) were made six times wider
at the same currents, so that both sit deeper in weak inversion and the pair's limit current
depends less on its threshold. A second variant (1b) kept the sizes of the first cut and cut
the pair to replica width ratio from 1.7 to 1.22, which lowers the pair's current at the
limit by about 0.72.

Run: the calibration oscillation at code 128, no carrier, osc_en stepped at 20 us, 1.2 ms,
in a scratch copy of `wavrel_res` simulated by `signoff sim` at ss_cold and at the crossing
ff_hot_lv (ff, 1.08 V, 85 C) of `corners/crossings.toml`. The scratch configuration and its
run folders were not kept. The same deck on the first cut gave 0.217 Vpp at ss_cold, 0.530
Vpp at tt, 0.798 Vpp at ff_hot and 0.632 Vpp at ff_hot_lv, clipping 48 mV and 53 mV above
ground at the last two.

| variant | corner | swing | note |
|---|---|---|---|
| six times wider | ss_cold | 0.245 Vpp | little change |
| six times wider | ff_hot_lv | 0.643 Vpp | still clips |
| ratio 1.22 | ss_cold | none | no oscillation within 1.2 ms |

Figure: the swing still spreads about 2.6 to 1 between ss_cold and ff_hot_lv, and the OTA
still clips at the fast and hot end. The pair's threshold is not what spreads the swing: the
limit current follows the bias, and the current at which the pair becomes critical follows
temperature. Missed.
