Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the
specification and the plan. Each finding below was shown with a concrete failing case,
worked by hand or with behavioural models, and was fixed in the plan before the circuits
were written. A second reading of the plan found R9 to R11, and the review of the first cut found R12 to
R15. The review of the signed-off section found R16 to R30 and R38, and the review of the
channel's plan found R31 to R37, which belong to the channel and are not built yet. No limit
of the specification was eased for any fix.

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
     - Row osc_start (``osc_first``, every corner): the first trial's count at code 128 ends
       inside its time-out; row osc_ratio (``osc``) counts the squarer's edges with the
       carrier at every corner; ``model`` counts the osc edges after the settle wait against
       the periods of out and stops on a missing or extra edge.
   * - R11
     - With R1a open the section's r rises to 0.064, so K' = 0.135 gives Q = -38 and the
       oscillation grows two to four times slower than the 0.6 ms wait assumes; at ss_cold
       code 128 a quiet input stays under the squarer's threshold.
     - medium
     - K' near 0.141 with R1a open (Q near -20) at ss_cold, where the K switch's current is
       least; the wait and time-out of the logic are sized for the slowest trial code.
     - Row osc_start at every corner, code 128, without a carrier, and rows osc_ratio_mc and
       osc_start_mc over 8 samples at ss_cold (R25, R38); the logic waits 768 us before its
       first count and times out the first trial after 1.28 ms (``rtl/wavrel_cal.sv``, case
       ``slow_build_up`` of ``logic``, row logic_bench).
   * - R12
     - Once the OTA is simulated from its extracted layout, a fault planted in its schematic
       (Cc a hundred times too small) reaches no row, since the rows never read the schematic.
     - medium
     - The OTA's planted fault patches its layout script (``tests/faults/ota_small_cc_layout.patch``,
       Cc drawn 8 um square) and is built by ``make layout``.
     - The ``faults`` check of ``signoff/wavrel.toml``, which must fail row ota_pm. The circuit fault that must move
       the model (``tests/faults/trim_pin_order.patch``, two trim pins swapped in the
       section's netlist) must fail row model_ac_f0.
   * - R13
     - A calibration target refitted at each corner hides the ratio's spread and follows a
       fault. With the ratio of ff_hot folded in, row cal shows quantisation alone, and a slip
       that moves the ratio moves the target with it.
     - high
     - The target is one parameter of ``rtl/wavrel_cal.sv`` (1296 counts), taken from the
       ratio with the carrier at tt in a recorded run, and every bench uses it unchanged.
     - Row cal at every corner. The planted fault ``tests/faults/bias_k_copy.patch`` moves
       the ratio, and must fail row osc_ratio, the shortest bench that shows it.
   * - R14
     - A layout fault that changes no connection and breaks none of the kit's rules (a dummy
       moved into the divider, one substrate tie left out) passes DRC and LVS, so it cannot
       show that the checks of a drawn block work.
     - medium
     - The layout fault drops the vias that join the C2 bottom plates to port a
       (``tests/faults/cmain_dropped_via.patch``), a slip that changes a connection.
     - The ``faults`` check of ``signoff/wavrel_cmain.toml``, which must fail
       lvs:wavrel_cmain.
   * - R15
     - The squarer can toggle on the K switch's kick at the osc_en edge, so a count from
       the edge sees an extra edge and a short first period.
     - medium
     - The logic ignores osc edges during its settle wait, and ``model`` counts edges only
       after the same wait.
     - ``model`` stops on a missing or extra edge; the kick is present in every case of
       ``logic`` but ``no_kick``.
   * - R16
     - ``chain`` passed a section that oscillates and ignores its input. With osc_en held high
       select_db read 35.7 dB, since the 100 kHz lock-in picked up the 98.8 kHz oscillation
       and the ratio of the two tones never refers to the input.
     - high
     - ``chain`` also prints the carrier's gain and phase from the source to out.
     - Row carrier_gain (0 dB within 2 dB, every corner). A run of ``chain`` with osc_en held
       high failed it (design notes, Benches that passed a broken circuit).
   * - R17
     - ``startup`` judged each node against its own last value, so a dead bias or a node stuck
       at a wrong level counted as settled.
     - high
     - The final values are judged against the operating point (vcm within 1% of vdd/3, each
       bias line within 5 mV), and a second case starts from the zero-current state of the
       bias with vdd already up.
     - Row startup on the ramp case. ``startup`` prints zero_settle_us and stops when the
       zero-current case does not reach the operating point. The design notes record that the
       start-up injector is needed at ss_cold.
   * - R18
     - R1b was one rhigh unit, so sigma(R2/R1b) was 0.86% against the 0.5% budget.
     - medium
     - R1b is four units of R2's width in series-parallel.
     - Row r2_r1b_mc of ``signoff/wavrel_res.toml`` (sigma over mean at most 0.5%, 16
       samples).
   * - R19
     - One Via1 cut at each Ra terminal and the divider's wiring added about 0.7% to Ra and
       0.3% to Rb, which capacitance-only extraction cannot see.
     - medium
     - Via arrays of 2 by 2 at every resistor terminal.
     - The count of wiring and via resistance against each resistor in the design notes
       (Wiring and via resistance of wavrel_res).
   * - R20
     - The OTA's cascodes had no headroom (xm3 at ss_cold with Vds 0.100 V for a Vdsat of
       0.103 V, xm4c in triode at ff_hot).
     - medium
     - A plain mirror load without cascodes, xm6 at 30 um.
     - Row headroom of ``signoff/wavrel_ota.toml`` (``benches/ota_headroom.tcl``, at least
       50 mV of Vds beyond Vdsat for every device, bias from ``wavrel_bias``, every corner).
   * - R21
     - The OTA's configuration timed an ideal 10 uA bias at every corner, so its ugf row ran
       opposite to the circuit.
     - low
     - ``benches/ota_open_loop.sp`` takes its bias from ``wavrel_bias``.
     - Rows pm and ugf of ``signoff/wavrel_ota.toml``.
   * - R22
     - The oscillation's ratio was shown at three corners with no mismatch.
     - medium
     - None needed, since it holds.
     - Row osc_ratio_mc (``osc_first``, 8 samples at ss_cold).
   * - R23
     - ``start`` reached a dozen flops unsynchronised, and an edge inside their capture window
       could leave osc_en high with the state idle.
     - high
     - Two flops on start, reset high, before its edge is taken, and the port false-pathed
       in ``flow/wavrel_cal.sdc``.
     - ``benches/logic_reset_tb.sv`` with start high through reset and start edges at every
       phase of the clock (held_start_runs and missed_starts count in logic.failures, row
       logic_bench).
   * - R24
     - A calibration that ended with fail still met row cal (code 0 with +0.3%).
     - medium
     - ``model`` and ``make calibrate`` stop with an error when fail is high, and ``trim``
       stops when the best code lies outside 8 to 247.
     - Row cal cannot be met by a failed calibration, and rows f0_error, q and gain cannot be
       met at a best code outside 8 to 247.
   * - R25
     - osc_start allowed 1000 us, but the logic timed out once the oscillation needed more
       than about 718 us to become regular at ss_cold, code 128.
     - medium
     - ``osc_first`` prints the time from osc_en to the end of the logic's first 16-period
       count after its first settle wait, read with the wait and time-out of
       ``rtl/wavrel_cal.sv``.
     - Row osc_start (start_margin_us at least 0, every corner) and osc_start_mc (8 samples
       at ss_cold).
   * - R26
     - reset_value_errors was printed but gated nothing.
     - medium
     - It counts in logic.failures with state_errors, held_start_runs and missed_starts.
     - Row logic_bench.
   * - R27
     - The flow printed antenna nets and slew, capacitance and fanout violations without
       gating them, and never read its parasitic annotation report.
     - low
     - Antenna nets count in route_violations, and the limit violations of both corners in
       limit_violations. ``benches/flow.tcl`` stops on an unannotated driver with a load, on a
       partly annotated driver and on a count that disagrees with the violators listed.
     - Rows route and flow_limits, and the flow cases of ``tests/flow.test``.
   * - R28
     - The datasheet's count of about 1300 clocks held only near the chosen code, it stated
       no reference-clock accuracy, and it had no operating conditions or calibration
       waveform.
     - low
     - The counts at code 128 per corner, the clock's accuracy from an error budget, an
       operating-conditions table and a calibration waveform.
     - ``doc/datasheet.rst`` (Calibration, Operating conditions), with
       ``scripts/plot_calibration.tcl`` for the waveform.
   * - R29
     - The Verilog-A module was named wavrel_section with the ports of wavrel.
     - low
     - ``model/wavrel.va`` holds the module ``wavrel`` with the top cell's pins in order,
       vcm included.
     - Test pins-1.1 of ``tests/model.test`` compares the module's ports with the pins of
       ``.subckt wavrel``, and ``model`` instantiates the module by its own port list.
   * - R30
     - The macro had no signal-ground pin, so a source could not return to vdd/3, and the
       output followed supply ripple through the magnitude of 1 - H near f0.
     - medium
     - A vcm pin through about 10 kOhm of rppd, loaded with 20 pF in ``vcm_loop``, which also
       serves the ADC's capacitor reset.
     - ``psrr`` prints both hookups at 10 kHz, 100 kHz and 1 MHz at every corner (no row),
       row vcm_pm with the pin loaded, and ``make sampler`` with the reset to the pin.
   * - R38
     - The oscillation's build-up at code 128 followed mismatch, from about 210 to 525 us
       at ss_cold over eight samples, against the 512 us first wait.
     - medium
     - The K switch pair is 8.5 um wide (6.8 um before), and the first wait and time-out of
       ``rtl/wavrel_cal.sv`` are 6144 and 10240 clocks.
     - Rows osc_start_mc and osc_ratio_mc (``osc_first``, 8 samples at ss_cold).
   * - R46
     - A held code's centre frequency drifts about 0.2%/K with rhigh and leaves 1.5% within
       6 K, which the datasheet did not state.
     - high
     - The datasheet states the drift and recalibration after 5 K.
     - ``trim`` stretch rows held_cold to hold_span.
