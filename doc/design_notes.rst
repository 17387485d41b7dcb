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
falls by 0.3%. The spread of 0.33% is just over the 0.3% budget and stands in
``signoff/pending``.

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

