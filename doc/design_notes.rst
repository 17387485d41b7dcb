Design notes
============

These notes keep each failure met while the first cut was brought up at the typical
corner, with its cause and the fix that was made. Figures name the bench and corner that
gave them.

Operating point at ss_cold
--------------------------

The trim sweep stopped at ss_cold, code 223, with "The operating point could not be
simulated successfully". ngspice's first Newton pass diverged on the full circuit, and gmin
stepping from that state spent 27 s and then gave up. The same deck converged in about 1 s
with ``noopiter``, which starts straight from gmin stepping, so the option is set for every
simulation in ``[spice]`` of ``signoff/wavrel.toml``. The circuit was not changed.

With ``noopiter`` in place, the trim sweep at ff_hot in the CI run of commit 83f9a51 still
had one code (82) whose operating point fell back to a transient one after gmin and source
stepping failed, and the bench stopped there. The same code converged in about 1 s in a run of
its own, and a run of codes 0 to 89 with ``reset`` before each analysis avoided the fallback
but doubled the time. ``sweeps`` in ``lib/wavrel_bench.tcl`` now finds each analysis whose
operating point fell back and solves that code again alone, where a fallback still stops the
bench.

Trim sweep run time
-------------------

The full 256-code sweep of ``trim`` took 2 min 41 s at tt in a ``signoff sim`` run of its own. The ac points hardly count:
ten codes took 5.4 s with 121 points a code and 5.2 s with one point, so the time goes
into the operating point that ngspice solves again for every code. A mismatch sample needs
only the rows at the best code, so ``trim`` runs the shared binary search there (about ten
codes) and keeps the full sweep for the three corners.

Noise contributors
------------------

ngspice's integrated noise lists each generator of a device and then a line for the
device as a whole. For the kit's OSDI resistors that device line is not the root sum of
its parts (it read 4.99e-4 against 2.16e-5 for the body noise of one R2 unit), so adding
it counted R2 at 2 mV. ``noise`` now adds only generators that have no parts of their own,
and their root sum equals ngspice's ``onoise_total`` (130.86 uV in that run).

K switch soft limit
-------------------

The calibration oscillation must be held by the K switch before the OTA clips, so that the
ratio of oscillation to centre frequency does not follow the OTA's gain. Two versions failed
at tt, code 90 (``osc``), before the third one held.

The first K switch was one NMOS across the Rb segment, its gate held by a replica whose
source sat at vcm. The channel saturated only in the half-cycle where its source was the
segment's quiet end. In the other half-cycle the far end became the source, its gate-source
voltage grew and the segment's resistance fell. The oscillation grew to 0.77 Vpp and was
held by the OTA clipping 27 mV above the low rail.

The second version put two channels back to back with a shared source node and a replica
between that node and their gates, fed from vdd through an rhigh resistor. The replica
current then left the shared node through the two channels, so both ran with a dc drain
current in triode, and neither saturated on the signal. The swing was again 0.77 Vpp.

The third version, now in ``wavrel_res``, takes a current from ``wavrel_bias`` (``ibias_k``)
while osc_en is high, sources half of it into the replica by a PMOS mirror and takes the same
current back out of the shared node by a matched NMOS mirror, so no dc current crosses the
channels. The channels sit in weak inversion, 1.7 replica widths each. With this version the
``osc`` bench gave, at the best code and without a carrier:

.. list-table::
   :header-rows: 1

   * - corner
     - centre frequency (ac)
     - oscillation, quiet input
     - oscillation, 400 mVpp carrier
     - ratio
     - swing
     - regular edges after osc_en, code 128
   * - tt
     - 99.976 kHz
     - 98.735 kHz
     - 98.735 kHz
     - 0.98759
     - 0.53 Vpp
     - 115 us
   * - ss_cold
     - 100.30 kHz
     - 99.072 kHz
     - 99.072 kHz
     - 0.98781
     - 0.23 Vpp
     - 561 us
   * - ff_hot
     - 100.10 kHz
     - 98.552 kHz
     - 98.552 kHz
     - 0.98455
     - 0.79 Vpp
     - 47 us

The 400 mVpp carrier changed none of the three frequencies by more than 0.001%. The switch
current follows the bias, which moves by -41% and +46% over the corners, so the pair's
resistance moves with it. Sized for Q near -20 at ss_cold, the pair leaves a larger excess
at ff_hot, where the oscillation grows until the OTA clips 49 mV above ground and the ratio
falls by 0.3%. The spread of 0.33% was just over the 0.3% budget.

Two changes that kept the switch's current a copy of the bias missed (``doc/attempts/``): a
pair and replica six times wider in deeper weak inversion, and a separate beta multiplier for
the switch, whose current still spread 1.91 times from ss_cold to ff_hot. The swing follows
the replica current less the current at which the pair's resistance is critical, and a
current proportional to temperature over rppd cannot follow that. The fourth version adds to
the mirror input kb a current set by the gate-source voltage of a weak-inversion NMOS across
185 kohm of rppd, which falls with temperature and process speed while ``ibias_k`` rises
(``doc/attempts/soft_limit_3.md``). The replica current then spreads 1.34 times in place of
2.48. On the schematic the ``osc`` bench gave ratios of 0.98780 at tt, 0.98779 at ss_cold and
0.98776 at ff_hot, a spread of 0.004%, with swings of 0.27 to 0.42 Vpp and the output at least
155 mV from either rail at the three corners and at ss_cold_hv and ff_hot_lv. The slowest
start at code 128 became 466 us at ss_cold. The project's row osc_ratio holds the ratio within
0.15% of 0.9878 at every corner.

OTA noise
---------

The OTA's input noise is 10.5 nV/rtHz at 100 kHz and tt, against the 8 nV/rtHz of the
budget. The input pair gives about 7.8 nV/rtHz at 25 uA a side and the NMOS mirror about
3.8 nV/rtHz. 8 nV/rtHz would take about 1.7 times the first-stage current. The section's
output noise is 152 uV at tt (``noise``), inside the 200 uV row, so the current was left as
it is.

Block budgets missed
--------------------

Three block budgets of the plan are missed in the first cut, each without a row of the
specification failing. The bias current moves by -33% and +38% over the corners against about
30%, since a constant-gm bias in weak inversion gives a current proportional to absolute
temperature over the resistor. The OTA's output stage then runs at 68 uA at ss_cold, 8.6 to
11 times the peak load current rather than 10, and THD there is still -81 dBc (``thd``). The
squarer's hysteresis is 7.2 mV at ff_hot against about 10 mV, and it moves by about 0.4 mV for
each percent of mismatch between its cross-coupled loads and their diodes.

Out-to-inn capacitance
----------------------

Capacitance from out to inn damps the section directly. With 0.1 pF there in place of the
2 fF estimate, ``trim`` at ss_cold gave Q = 8.37 at the best code against 10.08 without it,
below the 8.5 of the specification. Out-to-inn capacitance therefore has its own budget of
10 fF (about 2% of Q at ss_cold), and the drawn capacitors must keep C1 and C2 apart.

Crossings of the corners
------------------------

The lock's corners pair slow transistors with the low supply and cold, and fast ones with the
high supply and hot. Four crossings that the specification's ranges also allow are kept in
``corners/crossings.toml``, and ``make crossings`` runs every bench of the section there, once
and without mismatch, outside CI.

.. list-table::
   :header-rows: 1

   * - case
     - transistors, supply, temperature, passives
   * - ss_cold_hv
     - ss, 1.32 V, -40 C, wcs
   * - ff_hot_lv
     - ff, 1.08 V, 85 C, bcs
   * - ss_hot_bcs
     - ss, 1.08 V, 85 C, bcs
   * - ff_cold_wcs
     - ff, 1.32 V, -40 C, wcs

The table below is from one ``make crossings JOBS=3`` run of the drawn design as committed in
a523f2e, with the OTA, the resistors and the main capacitors extracted. Every row of the
specification was met at every crossing, so no case needed a row of its own. The lowest
margin is THD at ff_hot_lv, -62.1 dBc with the second harmonic at -63.6 dBc and the third at
-68.9 dBc (``thd``), where signal ground sits at 0.36 V and the 400 mVpp output comes within
0.16 V of ground.

.. list-table::
   :header-rows: 1

   * - case
     - bench
     - figures
     - result
   * - ss_cold_hv
     - trim
     - f0 error +0.19%, Q 10.29, gain -0.01 dB
     - met
   * - ss_cold_hv
     - thd
     - THD -78.2 dBc
     - met
   * - ss_cold_hv
     - noise
     - noise 158 uV
     - met
   * - ss_cold_hv
     - chain
     - carrier over tone 23.8 dB
     - met
   * - ss_cold_hv
     - loop
     - margin 72.8 deg
     - met
   * - ss_cold_hv
     - vcm_loop
     - margin 62.8 deg
     - met
   * - ss_cold_hv
     - startup
     - settled in 12.3 us
     - met
   * - ss_cold_hv
     - osc
     - ratio 0.98765, swing 0.28 Vpp, regular at code 128 in 306 us
     - met
   * - ff_hot_lv
     - trim
     - f0 error +0.02%, Q 10.20, gain -0.04 dB
     - met
   * - ff_hot_lv
     - thd
     - THD -62.1 dBc
     - met
   * - ff_hot_lv
     - noise
     - noise 148 uV
     - met
   * - ff_hot_lv
     - chain
     - carrier over tone 23.7 dB
     - met
   * - ff_hot_lv
     - loop
     - margin 59.5 deg
     - met
   * - ff_hot_lv
     - vcm_loop
     - margin 51.7 deg
     - met
   * - ff_hot_lv
     - startup
     - settled in 1.8 us
     - met
   * - ff_hot_lv
     - osc
     - ratio 0.98736, swing 0.41 Vpp, regular at code 128 in 118 us
     - met
   * - ss_hot_bcs
     - trim
     - f0 error -0.12%, Q 10.06, gain -0.22 dB
     - met
   * - ss_hot_bcs
     - thd
     - THD -62.9 dBc
     - met
   * - ss_hot_bcs
     - noise
     - noise 148 uV
     - met
   * - ss_hot_bcs
     - chain
     - carrier over tone 23.6 dB
     - met
   * - ss_hot_bcs
     - loop
     - margin 59.7 deg
     - met
   * - ss_hot_bcs
     - vcm_loop
     - margin 51.8 deg
     - met
   * - ss_hot_bcs
     - startup
     - settled in 3.5 us
     - met
   * - ss_hot_bcs
     - osc
     - ratio 0.98750, swing 0.36 Vpp, regular at code 128 in 175 us
     - met
   * - ff_cold_wcs
     - trim
     - f0 error -0.37%, Q 10.31, gain +0.03 dB
     - met
   * - ff_cold_wcs
     - thd
     - THD -77.3 dBc
     - met
   * - ff_cold_wcs
     - noise
     - noise 157 uV
     - met
   * - ff_cold_wcs
     - chain
     - carrier over tone 23.9 dB
     - met
   * - ff_cold_wcs
     - loop
     - margin 72.9 deg
     - met
   * - ff_cold_wcs
     - vcm_loop
     - margin 63.2 deg
     - met
   * - ff_cold_wcs
     - startup
     - settled in 8.5 us
     - met
   * - ff_cold_wcs
     - osc
     - ratio 0.98770, swing 0.32 Vpp, regular at code 128 in 405 us
     - met

Drawn blocks
------------

The OTA, the section's resistors and the main capacitors are drawn by one script each under
``layout/`` and simulated from their extracted netlists in every row of
``signoff/wavrel.toml``. The bias, signal ground, squarer and trim array are still schematic,
and the routing between blocks is estimated in ``wavrel_section``.

.. list-table::
   :header-rows: 1

   * - block
     - matching
     - area
   * - wavrel_ota
     - input pair in common centroid (ABBA over BAAB, four rows of 5 um fingers) with
       dummies at the row ends; mirror pair interdigitated; Cc and Rz beside the output
       stage
     - 16833 um2
   * - wavrel_res
     - Ra at units 9 and 11 of one row of 21 equal rppd units, Rb around them, a dummy at
       each end; R1b's four units placed among the R2 units of the same width
     - 16587 um2
   * - wavrel_cmain
     - C1 and C2 each eight 37 um units in common centroid, C2 rows inside and C1 rows
       outside, with a strip on node a between the out and inn plates
     - 32242 um2

.. image:: img/wavrel_ota.png
.. image:: img/wavrel_res.png
.. image:: img/wavrel_cmain.png

Divider matching
----------------

With rppd units of 2 um by 22.95 um the row rb_ra_mc of ``signoff/wavrel_res.toml`` failed:
9.96392 at tt, sample 9, against at least 9.9642 (the nominal 10.0143 within 0.5%). Over 300
samples the ratio's sigma was 0.174%, set by the two Ra units. The units are now 4 um by
46.03 um, the length trimmed because the contact resistance halves at the double width, and
each keeps its resistance within 0.05%. The nominal ratio is 10.0144 and the sigma 0.0857%
over 300 samples at tt (``signoff sim signoff/wavrel_res.toml res_ratio --samples 300``). The
area rose by 38%.

The ratio of R2 to R1b had a sigma of 0.86% in the same 300 samples, set by the single R1b
unit, against the 0.5% that the Q budget gives it, with the Q row's 11.5 about 2.8 sigma from
nominal. R1b is now four units of R2's width in series-parallel. Over 300 samples at tt the
sigma of R2/R1b over its mean is 0.495% (``signoff sim signoff/wavrel_res.toml res_ratio
--corner tt --samples 300`` at commit 631460d), and the 16 samples of row r2_r1b_mc give
0.365% (``signoff sim signoff/wavrel_res.toml res_ratio --corner tt --samples 16``, same
commit), so the margin at 300 samples is thin. R1b cannot grow wider without its units leaving
R2's width, on which the match depends.

Layout failures
---------------

``wavrel_res``: the first DRC run flagged Cnt.f and Gat.d at the Q switches, where the poly
strap over the gate contacts touched the diffusion. The strap now sits 0.1 um above it. M2.d
flagged the short Metal2 piece of the R1a via stack, which was widened by a Metal2 patch.
When the K switch's Vgs/R devices were added, the script stopped on its own overlap check
("metal2 kb at 75.36 runs into k_fb at 75.86"): the wider xmk_ref lifted the PMOS row's gate
tracks to the level of the new K row tracks. The k_fb and k_vgs risers now sit left of kb, so
the tracks from the two rows end before they meet. The first place for the four Vgs/R units
lay over the grown PMOS row, which the layout plot showed before DRC ran, and they now stand
past the well's edge.

``wavrel_cmain``: the capacitance bench first read the branch currents with ``ii()``, which
``.meas`` cannot parse, and now reads them through current-controlled sources. A one-point
``.ac`` gave "out of interval" in ``.meas``, so the bench sweeps three points. The planted
fault's ``make layout`` in a copy of the project needs every drawn block, not only the
patched one, because the rows of the section simulate all three.

Operating point with the extracted blocks
-----------------------------------------

The first run on the extracted blocks stopped ``loop`` and ``vcm_loop`` at ss_cold, where gmin
and source stepping both failed and ngspice fell back to a transient operating point, which
the benches refuse. Magic extracts the body of each drawn resistor as a net of its own,
coupled to its neighbours and to ground (53 such nets in ``wavrel_res`` and two in
``wavrel_ota``), and the extraction holds each to ground through 1e15 ohm only. A shunt of
1e12 ohm on every node (``rshunt``) converged ``loop`` but not ``vcm_loop``, and 1e11 ohm
converged both but left 11 of the 256 codes of the trim sweep at ss_cold on a transient
operating point, one of which fell back again when solved alone. With 1e10 ohm in ``[spice]``
that code converges. On the loop deck with the schematic OTA, which converged without a
shunt, 1e10 ohm moved the loop gain by 0.025% and its phase by 0.07 degrees at 100 kHz, and
the phase by 0.003 degrees at the unity-gain frequency. The largest resistance of the section
is R1a at 584 kohm.

The capacitance of each resistor body to the substrate is carried by the kit's device model
(the area and perimeter terms of its r3_cmc card, to the body terminal). The body nets that
Magic extracts touch no terminal of the section, so they add nothing to it.

Memory of the trim sweep
------------------------

The first CI run on the extracted blocks lost ``trim`` at ff_hot: ngspice warned that its data
approached 9.4 GB and was then killed, with the sweeps of the other corners running beside it
on a machine of 24 GB. One run holds all 256 ac analyses of the sweep, and with the extracted
blocks every analysis kept the vector of every node. The sweeps now save only ``v(out)`` and
``v(src)``, which the gain needs, and the same sweep at ff_hot then stayed near 55 MB.

Fitting the model
-----------------

The model's parameters are fitted by the ``model`` bench from the extracted core at each
corner. Five problems showed in its first runs.

The input's reach during calibration was first read as the peak of an ac sweep with osc_en
high. That sweep came out flat near f0, since ac linearises the section about its operating
point, where the poles already lie in the right half plane, and shows no resonance to read. The
bench now takes the ratio of out to the source at f0 alone and divides out the gain that the
section's own resonance gives there (the gain times q_osc over Q). The fitted isolation is
8.9e-6 at tt.

With osc_en high at ss_cold the operating point did not converge by gmin or source stepping
and ngspice fell back to a transient operating point. This moves only the isolation estimate
above.

The growth of the oscillation after the osc_en edge was first fitted about vcm over the whole
transient. The OTA's offset holds out about 2 mV off vcm, so while the oscillation was small
the crossings of vcm did not split it into half periods. The centre is now the mean of out over
the fitted window. The growth also slows as the K switch saturates, so a fit to the end of
the run gave too high a q_osc. The fit now starts two periods after the edge and uses only the
peaks below half the largest one.

The model's squarer compared out with vcm through a smooth step. A section at rest holds out
exactly at vcm, so osc sat at mid-supply, between the logic levels of the bridge into the
logic. The threshold now lies 5 mV above vcm (``v_offset``), as the upper trip point of the
transistor comparator's hysteresis does, and osc rests low. The logic bench was rerun after this
change with no failure and no unknown output.

The ``.ci/run`` of commit 92657ab stopped the model bench at ss_cold in its run of the planted
fault ``tests/faults/bias_k_copy.patch``. The fault lets the oscillation grow until the OTA clips, and ngspice gave up
at 117 us on a time step too small, with the carrier run's steps allowed up to 100 ns. A corner
that gives no value is an error of the row rather than a failure, so the fault was not counted
as caught although rows cal at tt and ff_hot failed. The carrier run's step is now held to
20 ns, and the faulted run at ss_cold then finished (cal_f0_error_pct +1.43% there, in a
``signoff sim`` of the model bench alone on a patched copy). The finer step also moved the
fitted ratio at tt from 0.98677 to 0.98788, closer to the 0.98763 of the ``osc`` bench. The
chosen code and the row cal at tt did not change (code 89, +0.128%).

Calibration on the transistors
------------------------------

``make calibrate`` at commit 92657ab ran ``rtl/wavrel_cal.sv`` in Icarus through d_cosim around
the whole transistor circuit (extracted core), from power-up at each corner, with the 400 mVpp
carrier and the equal 200 kHz tone at the input. The centre frequency at the chosen code was
then read from an ac sweep of the same circuit. Every calibration finished without fail.

.. list-table::
   :header-rows: 1

   * - corner
     - chosen code
     - best code
     - centre frequency
     - error
     - time
   * - tt
     - 89
     - 89
     - 100.16 kHz
     - +0.156%
     - 2779 us
   * - ss_cold
     - 12
     - 12
     - 99.89 kHz
     - -0.106%
     - 3009 us
   * - ff_hot
     - 232
     - 233
     - 100.16 kHz
     - +0.162%
     - 2712 us

At ff_hot the neighbour check kept 232 over 233, which the ac sweep places 0.04% nearer
100 kHz. The bench reads 1294 and 1297 clocks over 16 periods at those codes from the recorded
osc edges, against the target of 1296. The logic's own counts also carry the synchroniser's
quantisation of one clock at each end, which is enough to tie the two codes, and a tie keeps
the centre code. The counts of the trials follow the codes
monotonically at every corner. The three runs took 100 minutes of wall time side by side on a
machine that was running CI as well.

Output into the ADC's sampling capacitor
----------------------------------------

``make sampler`` at commit 92657ab replaced the static 5 pF load with a switched 5 pF capacitor
(200 Ohm ideal switches, about 960 kS/s) and searched the shortest track phase that keeps THD
of the held samples within -50 dBc, for a capacitor reset to vdd/3 before each track phase and
for one reset to ground.

.. list-table::
   :header-rows: 1

   * - corner
     - static
     - reset to vdd/3
     - reset to ground
   * - tt
     - -76.3 dBc
     - 75 ns
     - 185 ns (-50.4 dBc), best -50.9 dBc at 900 ns
   * - ss_cold
     - -81.2 dBc
     - 102 ns
     - missed, -45.0 dBc at 900 ns
   * - ff_hot
     - -74.8 dBc
     - 75 ns
     - 157 ns, best -54.4 dBc at 900 ns

The discharged capacitor misses at ss_cold and meets the limit at tt by under 1 dB. At commit
501c6ba it missed at tt as well, with -48.5 dBc at 900 ns, and at ff_hot it needed 171 ns. Every
conversion draws about 1.8 pC from out, which the section's feedback network passes on as a
disturbance that depends on the signal. The miss is worst at ss_cold, where the OTA is
slowest. No change was made to the section. The datasheet
requires the ADC to reset its capacitor to vdd/3, with a track phase of at least 102 ns.

Benches that passed a broken circuit
------------------------------------

``chain`` judged the section by the ratio of the 100 kHz tone to the 200 kHz tone at out, and
with osc_en held high that ratio read 35.7 dB, since the lock-in picked up the 98.8 kHz
oscillation. The bench now also takes the carrier's gain and phase from the source to out by
the same lock-in against the source. With osc_en held high at tt (a copy of the deck with
osc_en tied to vdd) it gave carrier_gain_db +4.49 dB, a phase of -142 degrees and select_db
38.7 dB, so row carrier_gain fails as it must, while the normal run at tt gives -0.035 dB.

``startup`` judged each node against its own last value. It now takes the operating point
from a transient that has settled, judges the ramp case against it (each bias line within
5 mV, vcm within 1% of vdd/3), and runs a second case from the zero-current state of the bias
(the PMOS gates at vdd and the NMOS gates at ground, vdd already up), printed as
zero_settle_us and judged for reaching the same operating point.

The start-up injector of ``wavrel_bias`` is needed. With its gate tied off, the zero-current
case started in 32.7 us at tt, but at ss_cold the bias stayed in its zero-current state
(ibias_ota at 0.79 V against 0.549 V at the operating point, vcm at 0.349 V).

Signal ground on a pin
----------------------

``wavrel`` brings signal ground out on pin vcm through about 10 kOhm of rppd, so that a
source can return to vdd/3 and the ADC can reset its capacitor there, while a load on the pin
cannot reach the buffer's loop. ``vcm_loop`` loads the pin with 20 pF, and the buffer's
margin is taken at its own output (vcm_core), which every block of the section uses.

The 10 Gohm node shunt that the extracted blocks need (Operating point with the extracted
blocks) pulled the buffer's reference down by 1.2% at ss_cold through the old filter of
several Mohm, with vcm at 0.3558 V against 0.3599 V without the shunt. A shunt of 1e11 ohm
cured that, but then the noise bench's search fell back to a transient operating point at code
63. The filter is now six 292 kOhm rhigh units with nine 3.8 pF units (three to vdd, six to
vss), which keeps its pole near 2.7 kHz below 2 Mohm. The noise at ss_cold is then 157.6 uV,
21.9 uV of it from the buffer.

``psrr`` puts 1 V of ac on vdd at the best code and prints the ripple at out for a source on
the vcm pin (out less a third of vdd) and for a source on ground. At ss_cold, code 12, it gave
60.4, 15.9 and 21.3 dB at 10 kHz, 100 kHz and 1 MHz for the source on the pin and 9.5, 1.8 and
9.8 dB for the source on ground. No row is set on these figures.

``make sampler`` resets the ADC's capacitor to the vcm pin as a third case. At tt (commit
3eb36f0) the shortest track phase was 75 ns with a best THD of -78.2 dBc, the same as the reset
to an ideal vdd/3 (75 ns, -79.3 dBc). At commit 501c6ba its bench gave 88, 102 and 75 ns for
the pin at tt, ss_cold and ff_hot, against 75, 102 and 75 ns for the ideal vdd/3; at tt the
pin missed at 75 ns by 0.07 dB (-49.93 dBc) where vdd/3 met by 0.004 dB (-50.004 dBc). The
datasheet's table has the three corners. The runs took 1458, 1584 and 2289 s at tt,
ss_cold and ff_hot side by side, with ``make sweep`` and a ``logic`` run beside them for their
first minutes; ff_hot, whose discharged case searches down to 171 ns, came within 7 minutes of
the bench's 45-minute time-out.

OTA headroom
------------

With the real bias from ``wavrel_bias`` the OTA's cascodes ran out of room: xm3 at ss_cold had
Vds 0.100 V for a Vdsat of 0.103 V, and xm4c at ff_hot was in triode. A first repair kept the
output cascode and narrowed xm6 to 10 um to lift the first stage's output. The cascode still
left xm6 too little room once the output swung, and the narrow xm6 gave THD of -32.6 dBc at
ff_hot_lv. The load is now a plain 40 um by 8 um mirror without cascodes, xm6 is back at
30 um, and the zero resistor has a 2 by 2 TopVia1 array. ``benches/ota_headroom.tcl`` prints
the least margin of Vds over Vdsat among the OTA's devices, with the bias from
``wavrel_bias``: 170, 184 and 99 mV at tt, ss_cold and ff_hot. The OTA's own configuration now
takes its bias from ``wavrel_bias`` too and gave phase margins of 85.2, 89.2 and 79.5 degrees
and unity-gain frequencies of 9.11, 7.68 and 10.37 MHz. In the section the loop margins
became 64.7, 70.3 and 58.1 degrees, THD -77.2, -85.8 and -72.9 dBc, and THD at ff_hot_lv
-61.0 dBc.

Wiring and via resistance of wavrel_res
---------------------------------------

The resistance of the wiring and vias in series with each resistor was counted by hand from
the lengths and widths in ``layout/wavrel_res.py``, with the cuts of every via read from the
GDS, at the kit's typical values (Metal1 0.110 ohm/sq, Metal2 and Metal3 0.088 ohm/sq, 9 ohm
a Via1 or Via2 cut, from its typical ITF file). The nominal values and ratios come from
ngspice operating points at tt with the pin voltages of ``benches/res_ratio.sp``, once on
``spice/wavrel_res.spice`` and once on a copy with the counted resistances at their nodes.
The resistor heads are left out, since the kit's device model carries their contact
resistance, and so are the switches' own strips and channels and the wiring outside the block.

.. list-table::
   :header-rows: 1

   * - resistor
     - nominal
     - main path elements
     - added
   * - Ra
     - 6001 ohm
     - three ends with Via1 2 by 2 and short Metal1 and Metal2, 33 squares of Metal2 at the tap
     - 16.1 ohm, 0.268%
   * - Rb, q 2'b10
     - 60097 ohm
     - 16 Metal1 straps, 3 jumps through Via1 2 by 2 pairs, the q1 switch's single cuts, a
       Metal3 and Metal2 run of 367 squares to inp
     - 123.5 ohm, 0.206%
   * - R2
     - 211967 ohm
     - 12 straps, 3 jumps, both ends
     - 41.6 ohm, 0.020%
   * - R1b
     - 13602 ohm
     - taps at a, the middle node and the return to vcm, solved as a network of four units
     - 24.5 ohm, 0.180%
   * - R1a
     - 583003 ohm
     - 7 straps and the via stack to the isolation switch
     - 27.8 ohm, 0.005%

.. list-table::
   :header-rows: 1

   * - ratio
     - schematic
     - with the wiring
     - shift
   * - Rb/Ra, q 2'b10
     - 10.0144
     - 10.0082
     - -0.062%
   * - Rb/Ra, q 2'b00
     - 10.2499
     - 10.2381
     - -0.115%
   * - R2/R1b
     - 15.5834
     - 15.5584
     - -0.160%

Before the arrays, one Via1 cut at each Ra terminal put about 0.7% on Ra. Ra and Rb now gain
nearly the same share, so Rb/Ra moves by 0.06%, about 0.3% of Q. R2/R1b moves by 0.16%, about
0.7% of Q. The rows simulate the extracted capacitance only, so neither shift is in their Q
figures, and both lie well inside the Q rows' margins. With the kit's high-end
values (20 ohm a cut, Metal1 0.135 ohm/sq) the shifts become -0.16% for Rb/Ra and -0.24% for
R2/R1b. Single cuts remain on the Q switches' strips and in the riser column. The K switch's
tap wiring (about 69 ohm on rb_k) carries current only while osc_en is high, in series with a
pair of about 64 kOhm at ss_cold.

Build-up of the oscillation over mismatch
-----------------------------------------

``osc_first`` runs one oscillation at code 128 without a carrier and prints the time from
osc_en to the end of the logic's first 16-period count, read with the first wait and time-out
of ``rtl/wavrel_cal.sv``. With the K switch pair at 6.8 um, one of the 8 samples at ss_cold
took 1826 us to become regular and row osc_start_mc failed. The pair is now 8.5 um wide, which
raises the excess with R1a open to a Q near -12 at ss_cold. Over the same 8 samples the
oscillation became regular after 78.6 to 274 us, with ratios of 0.98786 to 0.98804. The
logic's first wait stayed at 6144 clocks (768 us) and its first time-out at 10240 clocks
(1.28 ms), which case ``slow_build_up`` of ``logic`` needs. The carrier ratios of ``osc`` with
the wider pair were 0.98745, 0.98748 and 0.98704 at tt, ss_cold and ff_hot, with swings of
0.55, 0.46 and 0.64 Vpp.

Trim sweep
----------

``trim`` finds the best code with the shared search at every corner and prints f0 at codes 0,
128 and 255 and at the nominal code. The full sweep of 256 codes runs in ``make sweep``
(``benches/sweep.tcl``, ``corners/sweep.toml``), which prints the largest step and stops on a
code whose centre frequency does not fall below the last one's. At commit 501c6ba, with its
three corners side by side and the sampler's three corners running beside them, it gave:

.. list-table::
   :header-rows: 1

   * - corner
     - best code
     - error
     - largest step
     - rising codes
   * - tt
     - 89
     - +0.128%
     - 0.817%, at code 0
     - none
   * - ss_cold
     - 12
     - -0.094%
     - 0.826%, at code 0
     - none
   * - ff_hot
     - 232
     - +0.089%
     - 0.804%, at code 0
     - none

The best codes and errors are those that the search of ``trim`` found in the CI run of the
same commit. The three corners took 306 s of wall time and 836 s of processor time.

Time steps of the transients
----------------------------

Each transistor transient runs at the longest step that holds its figure, shown once against a
shorter step.

.. list-table::
   :header-rows: 1

   * - bench
     - shorter step
     - step kept
     - longer step
   * - ``osc_first``, ratio at code 128
     - 25 ns: 0.98800, 323 s
     - 50 ns: 0.98798, 158 s
     - 100 ns: 0.98721
   * - ``model``, carrier run, ratio
     - 20 ns: 0.98767, 119 s
     - 50 ns: 0.98742, 87 s
     -
   * - ``thd`` at tt
     - period/400: -77.193 dBc, 156 s
     - period/200: -77.198 dBc, 121 s
     -
   * - ``chain`` at ss_cold, select and carrier gain
     - 50 ns: 23.787 dB, -0.106 dB, 113 s
     - 100 ns (period/100): 23.828 dB, -0.123 dB, 88 s
     -

The model's carrier run reads its edges from the logic's settle wait after a code change
(256 clocks after osc_en) and ends once they are regular within 0.03% plus 17 periods. Its two
rows come from ``signoff sim signoff/wavrel.toml model --corner tt`` at commit 7a52e9c, the
second with the step set to 20 ns in a copy; the whole bench took 170 s and 205 s, and the
calibration chose code 89 with +0.105% in both. Read from the first settle wait (6144 clocks),
as before, the carrier run had taken 274 s of a 364 s bench at 50 ns. The shorter step moves
the fitted ratio by 0.025%, and the target of the logic does not follow it.

Planted faults
--------------

Each planted fault is aimed at the shortest bench that shows it.
``tests/faults/bias_k_copy.patch`` fails row osc_ratio on ``osc``. With the 6.8 um K switch
pair it gave ratios of 0.96610, 0.97453 and 0.95811 at tt, ss_cold and ff_hot, and in the CI
run of commit 501c6ba 0.95084, 0.96258 and 0.94086.
``tests/faults/trim_pin_order.patch`` reverses the trim array's pins in its generator and fails
row model_ac_f0 on ``model_ac``, which fits the model at codes 0, 128 and 255 and compares it
with the transistors at another code. It gave -26.9%, +73.1% and -25.3% (CI run of commit
501c6ba).

Bench run times at tt
---------------------

The times below were read from the run folders of the CI run of commit 0092528, in which
``signoff run`` ran every bench, corner and sample on 8 cores at once, so each bench shared
the machine with the others.

.. list-table::
   :header-rows: 1

   * - bench
     - time at tt
   * - trim (256-code sweep, fine sweeps)
     - 314 s
   * - osc (search, three 1.2 ms transients)
     - 531 s
   * - thd
     - 71 s
   * - chain
     - 40 s
   * - noise
     - 19 s
   * - idle
     - 10 s
   * - loop
     - 6 s
   * - startup (1 us ramp)
     - 4 s
   * - vcm_loop
     - 3 s

The whole of ``.ci/run`` took 17 minutes in that run, of which the ``spec`` check took 728 s.

With the OTA, the resistors and the main capacitors extracted, ``.ci/run`` took 1737 s (29
minutes) in a clean clone of commit 8cae89f beside a copy of the shared documents with an empty
HOME, of which the ``spec`` check of ``signoff/wavrel.toml`` took 1677 s and the three drawn
blocks' configurations under a minute together. In a clean clone of the same commit with
nothing beside it, where the lock check has nothing to compare, it took 1514 s (25 minutes).

With the model, the logic, the flow and their two planted faults added, ``.ci/run`` took
3508 s (58 minutes) in a clean clone of commit a675dc2 beside a copy of the shared documents
with an empty HOME, against the aim of 30 minutes. The ``spec`` check of
``signoff/wavrel.toml`` took 2163 s and its ``faults`` check 1310 s. The longest runs of the
``spec`` check were the 256-code trim sweeps at tt and ss_cold (13 and 24 minutes, side
by side with every other bench), and the ``faults`` check is led by the three model benches of
``tests/faults/bias_k_copy.patch``, whose carrier runs with 20 ns steps took up to 10 minutes
each. The first run of the same design (commit 92657ab), on a machine that also ran ``make
calibrate`` and ``make sampler``, stopped the trim sweep at ss_cold at its 30-minute time-out,
and the next, with the time-out set to 15 minutes by mistake, stopped both sweeps at tt and
ss_cold. The trim bench now has 60 minutes.

In a clean clone of commit 18b7efc with nothing beside it, with an empty HOME, ``.ci/run`` took
3154 s (53 minutes), of which the ``spec`` check took 1965 s and the ``faults`` check 1156 s.
Its figures were the same as those of the run of commit a675dc2.

CI time after the repairs
-------------------------

In a clean clone of commit 501c6ba beside a copy of the shared documents, with an empty HOME,
``.ci/run`` took 1000 s (16 min 40 s) of wall time and 5631 s (93.9 core-minutes) of
processor time (5386 s user, 245 s system) on the machine's 8 cores, read with
``/usr/bin/time -v``. The ``spec`` check of ``signoff/wavrel.toml`` took 710 s and its
``faults`` check 262 s; the three drawn blocks' configurations took under 20 s together. In a
clean clone of the same commit with nothing beside it, it took 959 s (15 min 59 s) and 5485 s
(91.4 core-minutes), with the same figures in every configuration's values.csv. Both ended
with SIGNOFF PASS on all four configurations.

Commit c14353d shares the oscillation measures' argument checks, one task of the reset test,
one make rule of the side-by-side targets and the plotting helpers, and updates the docs. In a
clean clone of it beside a copy of the shared documents, with an empty HOME, ``.ci/run`` took
1046 s (17 min 26 s) and 5899 s (98.3 core-minutes), with the ``spec`` check at 756 s and the
``faults`` check at 258 s; with nothing beside it, 973 s (16 min 13 s) and 5563 s
(92.7 core-minutes). Both ended with SIGNOFF PASS on all four configurations, and every
configuration's values.csv was the same as in the run of commit 501c6ba.

Commit 57fc610 writes the model's instance line, the start of ngspice in pipe mode and the
oscillation record's osc column once each. In a clean clone of it beside a copy of the shared
documents, with an empty HOME, ``.ci/run`` took 997 s (16 min 37 s) and 5617 s
(93.6 core-minutes); with nothing beside it, 967 s (16 min 7 s) and 5394 s
(89.9 core-minutes). Both ended with SIGNOFF PASS on all four configurations with the same
values.csv as the run of commit 501c6ba.

Commit b105c1e adds three AC sweeps of the best code at -40, 27 and 85 C to ``trim``, which
took 39 s at tt against 31 s before, run alone on the same machine. In a clean clone of it
beside a copy of the shared documents, with an empty HOME, ``.ci/run`` took 1592 s
(26 min 32 s) and 8560 s (142.7 core-minutes, 8258 s user and 302 s system), with the
``spec`` check at 1137 s and the ``faults`` check at 406 s. The runs of the unchanged benches
took about 1.5 times as long as before (``osc_first`` at ff_hot 485 s, ``model`` 301 to
330 s), so the machine of that run was slower. The processor time is inside 150
core-minutes with little margin. It ended with SIGNOFF PASS on all four configurations. A
run with nothing beside the clone was not made for this commit.

Against the 58 minutes of commit a675dc2, the time went down by these changes: ``trim`` finds
the best code with the shared search at every corner in place of the 256-code sweep, which
runs in ``make sweep``; each planted fault runs only the bench of the row that catches it (the
K switch's bias copy on ``osc``, the trim array's pin order on ``model_ac``); the model's
carrier run ends once its edges are regular plus 17 periods, read from the settle wait after a
code change; and the oscillation and the chain run at the steps of Time steps of the
transients. The longest runs of the ``spec`` check were now the ``osc_first`` runs, up to
333 s at ff_hot and 199 to 264 s for the eight samples at ss_cold, and ``model`` and
``logic`` at 177 to 194 s each, read from the times of the files in their run folders, with
every run sharing the machine.

``make`` at commit 501c6ba, from an empty build folder with nothing else running, built the
layouts and printed the typical table in 235 s (3 min 55 s) of wall time on 8 cores, with
1122 s of processor time. The run before it at the same design stopped at its last step:
``signoff`` read the startup settle time of 0.03 us at tt as a figure without its unit's
prefix, and the bench now lists settle_us as printed in us, since it counts from the end of
the supply ramp.
