Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the
specification and the plan. Each finding below was shown with a concrete failing case,
worked by hand or with behavioural models, and was fixed in the plan before the circuits
were written. A second reading of the plan found R9 to R11, and the review of the first cut found R12 to R15. No limit of the specification
was eased for any fix.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R0
     - A 6-bit array over plus and minus 35% cannot meet 1.5%. The untrimmed centre frequency
       spans 0.61 to 1.71 of its typical value (rhigh sheet resistance and temperature
       coefficient, cap_cmim tolerance), which needs 2.9 to 1 in capacitance, and 6 bits over
       that range give a 3% step.
     - high
     - 8-bit binary array with matched halves on C1 and C2.
     - ``trim`` prints the best code and the largest step; row f0_error at every corner.
   * - R1
     - With an 18 pF fixed part the best code at ss_cold was 0, so calibration would end on
       the array's edge and assert fail.
     - high
     - C0 = 16.5 pF and Cu = 143 fF, best codes near 11, 89 and 236.
     - ``trim`` prints the best code at every corner; it must lie between 8 and 247.
   * - R2
     - Switch junctions on A and inn made Q follow the code (Q from 11.1 to 12.2 at ss_cold).
     - high
     - Top plates switched, bottom plates on out (C1) and A (C2), code-dependent capacitance
       under 0.5 fF a unit, connecting switches sized for 3 ns.
     - ``trim`` prints Q at codes 0, 128 and 255 and at the best code; rows q and q_mc.
   * - R3
     - An oscillation limited by OTA clipping moves the ratio of oscillation to centre
       frequency by 4% between corners; a NAND2 squarer misses small swings.
     - high
     - A K switch whose channel saturates near 50 mV limits the amplitude before the OTA
       clips; a comparator with hysteresis against vcm as the squarer.
     - ``osc`` prints the ratio from a transistor oscillation at each corner, with the project
       row osc_ratio; ``model`` fits the ratio with the carrier at every corner, and row cal
       holds the code that the logic chooses around the model with a fixed target.
   * - R4
     - A 400 mVpp carrier at the input locks the oscillation once it is within 1% of the
       carrier, and the chosen code ends 1 to 2.5% low.
     - high
     - Series and shunt NMOS in R1a isolate the input while osc_en is high.
     - ``osc`` with and without the carrier; ``model`` takes the ratio from a transistor
       oscillation with a 400 mVpp carrier and an equal 200 kHz tone, and calibrates around
       the model with them (row cal); case ``carrier`` of ``logic`` (row logic_bench).
   * - R5
     - The model never starts to oscillate, since ngspice adds no noise, and the logic has no
       time-out.
     - medium
     - A kick on the osc_en edge in the model; fail after 1 ms without edges.
     - Cases ``best_code_12``, ``best_code_90`` and ``best_code_233`` of ``logic`` start
       from the kick and finish; case ``no_kick`` must end in fail at the time-out (row
       logic_bench). ``model`` sizes the kick from the transistors' own osc_en edge.
   * - R6
     - The loop gain dips below unity near f0 at ff_hot code 0, giving three unity crossings;
       the first shows 44 degrees though the loop is stable.
     - medium
     - Margin read at the highest-frequency unity crossing; every crossing and the least loop
       gain near f0 printed.
     - ``loop`` at codes 0 and 255.
   * - R7
     - R1b and Ra share the buffer's output, so its impedance acts only through the
       difference of the two returns; the 4%-per-1% budget was too strict.
     - low
     - 100 ohm at 100 kHz.
     - ``vcm_loop`` prints the output impedance at 100 kHz; row q.
   * - R8
     - The noise budget left out R1a, Rb and the buffer.
     - low
     - Budget of 145 uV at tt and 148 uV at ss_cold.
     - ``noise`` lists its main contributors.
   * - R9
     - Capacitance from out to inn damps the section directly, d(1/Q) = 4 Cx/C, ten times
       more than the same capacitance from inn to ground. At ss_cold (C near 20 pF) 0.1 pF
       from out to inn takes Q from 10 to 8.3. Interleaved C1 and C2 units put out and inn
       plates side by side.
     - high
     - Out-to-inn capacitance has its own budget of 10 fF, the trim array included. C1 and
       C2 are drawn as separate groups with metal on A or signal ground between them.
     - Row out_inn_ff of ``signoff/wavrel_cmain.toml`` on the extracted ``wavrel_cmain``
       (``cap``, every corner, at most 10 fF), and the 1 fF estimate for the routing between
       blocks in ``wavrel_section``.
   * - R10
     - No row ran the transistor squarer, and the bias had no output for it, so a squarer
       that never toggles at ss_cold would pass every row.
     - high
     - ``wavrel_bias`` has an ``ibias_sq`` output; ``osc`` runs the whole circuit through
       the squarer and counts its edges.
     - Row osc_start (``osc``, every corner): regular edges on osc within the 1 ms time-out
       at code 128; ``model`` counts the osc edges after the settle wait against the periods
       of out and stops on a missing or extra edge.
   * - R11
     - With R1a open the section's r rises to 0.064, so K' = 0.135 gives Q = -38 and the
       oscillation grows two to four times slower than the 0.6 ms wait assumes; at ss_cold
       code 128 a quiet input stays under the squarer's threshold.
     - medium
     - K' near 0.141 with R1a open (Q near -20) at ss_cold, where the K switch's current is
       least; the wait and time-out of the logic are sized for the slowest trial code.
     - Row osc_start at every corner, code 128, without a carrier (561 us at ss_cold in the
       first cut; 304 us at tt, the slowest, with the drawn blocks in the CI run of commit
       8cae89f); the logic waits 512 us before its first count and times out after 1 ms a
       trial (``rtl/wavrel_cal.sv``, row logic_bench).
   * - R12
     - Once the OTA is simulated from its extracted layout, a fault planted in its schematic
       (Cc a hundred times too small) reaches no row, since the rows never read the schematic.
     - medium
     - The OTA's planted fault patches its layout script (``tests/faults/ota_small_cc_layout.patch``,
       Cc drawn 8 um square) and is built by ``make layout``.
     - The ``faults`` check of ``signoff/wavrel.toml``, which must fail row ota_pm.
   * - R14
     - A layout fault that changes no connection and breaks none of the kit's rules (a dummy
       moved into the divider, one substrate tie left out) passes DRC and LVS, so it cannot
       show that the checks of a drawn block work.
     - medium
     - The layout fault drops the vias that join the C2 bottom plates to port a
       (``tests/faults/cmain_dropped_via.patch``), a slip that changes a connection.
     - The ``faults`` check of ``signoff/wavrel_cmain.toml``, which must fail
       lvs:wavrel_cmain.
   * - R13
     - A calibration target refitted at each corner hides the ratio's spread and follows a
       fault. With the ratio of ff_hot folded in, row cal shows quantisation alone, and a slip
       that moves the ratio moves the target with it.
     - high
     - The target is one parameter of ``rtl/wavrel_cal.sv`` (1296 counts), taken from the
       ratio with the carrier at tt in a recorded run, and every bench uses it unchanged.
     - Row cal at every corner; the planted fault ``tests/faults/bias_k_copy.patch`` moves
       the ratio and must fail row cal.
   * - R15
     - The squarer can toggle on the K switch's kick at the osc_en edge, so a count from
       the edge sees an extra edge and a short first period.
     - medium
     - The logic ignores osc edges during its settle wait, and ``model`` counts edges only
       after the same wait.
     - ``model`` stops on a missing or extra edge; the kick is present in every case of
       ``logic`` but ``no_kick``.
