# soft_limit, attempt 3: a Vgs/R share in the K switch's current

What changed: the K switch's mirror input kb takes, beside `ibias_k`, a current set by the
gate-source voltage of a weak-inversion NMOS (xmk_vgs, 4u/1u, four fingers) across 185 kohm
of rppd (xrk_vgs1 to xrk_vgs4), held there by a follower (xmk_follow) and fed from kb by a
PMOS copy (xmk_feed). That current falls with temperature and process speed while `ibias_k`
rises with them. xmk_ref grew from 4u to 9.6u, so that about 0.6 uA reaches the replica at
ss_cold, and xmk_fb_off holds the follower's gate low while osc_en is low.

Run: in a scratch clone of commit f2c0961 with the change applied to `spice/wavrel_res.spice`
(schematic), `signoff sim signoff/wavrel.toml osc --corner C` at tt, ss_cold and ff_hot, and
a bench of the code-128 oscillation alone at ss_cold_hv and ff_hot_lv (the crossings of
`corners/crossings.toml`). The first variant, a PMOS Vsg/R current taken out of kb, was run at
code 128 only and was dropped: 0.230 Vpp at ss_cold and 0.589 Vpp at ff_hot_lv, still
clipping.

| corner | replica current | ratio, best code | swing | out min / max | regular edges, code 128 |
|---|---|---|---|---|---|
| tt | 0.683 uA | 0.98780 | 0.335 Vpp | 0.232 / 0.567 V | 199 us |
| ss_cold | 0.593 uA | 0.98779 | 0.266 Vpp | 0.227 / 0.493 V | 466 us |
| ff_hot | 0.792 uA | 0.98776 | 0.417 Vpp | 0.231 / 0.647 V | 76 us |
| ss_cold_hv | 0.624 uA | | 0.267 Vpp at code 128 | 0.306 / 0.573 V | 296 us |
| ff_hot_lv | 0.758 uA | | 0.408 Vpp at code 128 | 0.155 / 0.564 V | 97 us |

Figure: the ratio of oscillation to centre frequency spreads by 0.004% over the three corners
against the 0.3% budget (0.33% before), and the output stays at least 155 mV from both rails
at every corner and crossing. The replica current now spreads 1.34 times from ss_cold to
ff_hot, against 2.48 times before. The supply current at rest stays 235.9 uA at tt (`idle`).
Met on the schematic. The drawn `wavrel_res` carries the change. On the extracted OTA,
resistors and main capacitors, the CI run of commit 8cae89f gave ratios of 0.98763 at tt,
0.98760 at ss_cold and 0.98760 at ff_hot (spread 0.003%), swings of 0.34, 0.27 and 0.42 Vpp,
and regular edges at code 128 after 304, 268 and 97 us. `make crossings` gave ratios of
0.98736 to 0.98770 at the four crossings. Met.
