Wavrel datasheet
================

Wavrel is a second-order bandpass filter macro for the analog front end of a microcontroller
on IHP SG13G2. It passes a sensor carrier at 100 kHz with a Q of 10 and 0 dB gain into the
5 pF sampling capacitor of the chip's ADC, from a 1 kOhm source. The section is a
Deliyannis-Friend single-amplifier bandpass built from sg13_lv devices at 1.2 V, rhigh and rppd
resistors and cap_cmim capacitors. At start-up a synthesisable calibration block,
``wavrel_cal``, makes the section oscillate, counts the oscillation against a reference clock
and binary-searches an 8-bit capacitor trim code, so that the centre frequency lands within
1.5% of 100 kHz at the temperature and supply where the calibration runs, at every corner.

Block diagram
-------------

.. code-block:: text

                           +--------- C1 (16.5 pF + trim) ---------+
                           |                                       |
    in --R1a--[iso]--+---- A ---- C2 (16.5 pF + trim) ---- inn --+ |
                     |                                           | |
                    R1b                                  +- R2 --+ |
                     |                                   |       | |
                    vcm                                  |  (-)  | |
                                                         |   OTA +-+--+--> out
    wavrel_vcm   vdd/3 signal ground -> vcm              |  (+)       |
    wavrel_bias  constant-gm bias -> ibias_*            inp --- Rb ---+
    wavrel_squarer  out against vcm -> osc               |  (K switch, q1 q0)
                                                        Ra
    trim[7:0] --> wavrel_trim (matched units on C1, C2) |
    osc_en ----> K switch, input isolation, squarer     vcm

    clk, rst_n, start --> wavrel_cal --> trim[7:0], osc_en, busy, done, fail
                              ^
    osc ----------------------+

The divider Rb and Ra feeds back K = Ra/(Ra + Rb) of the output to the OTA's non-inverting
input, which raises Q from the passive value of 2, set by a 16 to 1 ratio of R2 to R1, to 10.
The centre frequency is 1/(2 pi C sqrt(R1 R2)), so it follows rhigh's sheet resistance and
temperature coefficient and the MIM capacitance, and is trimmed by the capacitance.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Type
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V.
   * - in
     - analog input
     - Signal about vdd/3, from a source of 1 kOhm. About 584 kOhm to signal ground.
   * - out
     - analog output
     - Filtered signal about vdd/3 into the ADC's 5 pF sampling capacitor.
   * - vcm
     - analog output
     - Signal ground (vdd/3) through about 10 kOhm of rppd. For a source that returns to
       signal ground and for the reset of the ADC's sampling capacitor. It must carry no DC
       load.
   * - trim7 to trim0
     - digital input
     - Capacitor trim code, 0 to 255. A higher code adds capacitance and lowers the centre
       frequency.
   * - q1, q0
     - digital input
     - Q trim. 2'b10 is nominal and each step moves Q by about 5%.
   * - osc_en
     - digital input
     - High during calibration. Raises K until the section oscillates, opens the input
       and powers the squarer.
   * - osc
     - digital output
     - The squared oscillation while osc_en is high, low otherwise.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Note
   * - Supply vdd
     - 1.08 to 1.32 V
     - 1.2 V nominal
   * - Temperature
     - -40 to 85 C
     -
   * - Input level at in
     - about vdd/3
     - from a 1 kOhm source
   * - Input range at in
     - 400 mVpp at the centre frequency, with an equal tone at 200 kHz
     - 0 dB at the centre frequency
   * - Output swing at out
     - 400 mVpp about vdd/3
     - into 5 pF, THD at most -50 dBc
   * - Logic levels of trim7 to trim0, q1, q0, osc_en
     - 0 and vdd
     - driven rail to rail, as by ``wavrel_cal``
   * - Logic levels of osc
     - 0 and vdd
     - CMOS output of the squarer
   * - Reference clock of ``wavrel_cal``
     - 8 MHz within 0.7%
     - see Calibration accuracy

Normal operation
----------------

With osc_en low the section is a bandpass filter at the centre frequency set by the trim
code. The OTA and the signal-ground buffer draw 236 uA at 1.2 V and 27 C. The trim code must
be held static while the filter is in use, since each code change moves charge between the
array's units.

Calibration
-----------

``wavrel_cal`` runs from the reference clock (8 MHz). A rising edge of start with the block
idle asserts busy and osc_en and sets the first trial code 128. The section then oscillates
at a fixed ratio below its centre frequency, limited in amplitude by a K switch whose channel
saturates before the OTA clips, and the squarer turns the oscillation into osc.

For each trial code the logic first waits, ignoring osc, for 6144 clocks (768 us) after osc_en
rises and for 256 clocks (32 us) after each later code change. The squarer can toggle on the
step at the osc_en edge, and the build-up of the oscillation at code 128 follows mismatch. At
ss_cold it took from 79 to 274 us over eight mismatch samples (``osc_first``, CI run of commit
501c6ba), so the first wait leaves about 490 us of margin over the slowest of them.
The logic then counts clocks over 16 periods of osc. A count below the target means that the
section is fast, so the bit under trial is kept. After the eight bits the codes one below and
one above the result are measured as well, and the code whose count lies nearest the target
is kept. osc_en and busy then fall, done rises and trim holds the chosen code.

The start input passes through a two-stage synchroniser before its edge is taken, and the
synchroniser resets high. A start that is already high when rst_n is released therefore starts
nothing, and a calibration needs start to fall and rise again.

.. list-table:: Calibration timing
   :header-rows: 1

   * - Step
     - Clocks at 8 MHz
     - Time
   * - first settle wait, from osc_en
     - 6144
     - 768 us
   * - settle wait after a code change
     - 256
     - 32 us
   * - count of 16 periods at code 128
     - 915 (ff_hot) to 2439 (ss_cold)
     - 114 to 305 us
   * - count of 16 periods near the chosen code
     - about 1296
     - 162 us
   * - time-out of the first trial, from osc_en
     - 10240
     - 1.28 ms
   * - time-out of a later trial, from its code change
     - 8192
     - 1.02 ms
   * - whole calibration, 10 trials
     -
     - 2.69 to 2.98 ms

The counts at code 128 and the calibration times are those of the ``logic`` bench around the
model with the fitted parameters of each corner (cases ``corner_tt``, ``corner_ss_cold`` and
``corner_ff_hot``, CI run of commit 501c6ba). The first trial times out only if the oscillation needs
more than about 975 us to become regular at ss_cold, and 16 periods there take 305 us.

The 32 us wait after a code change was checked around the transistor circuit (extracted core)
from power-up at ss_cold, where the periods are longest, with the carrier at the input
(``make calibrate`` with the logic of commit 8a386c5). The two trials at code 10 counted 1277
clocks each and the two at code 12 1297 each, the logic chose the best code 12 (-0.11%), and
the calibration took 2982 us.

The target is 1296 counts, 16 periods at 8 MHz over 100 kHz times the ratio of oscillation
to centre frequency, 0.987622, printed by the ``osc`` bench at tt with a 400 mVpp carrier in
the CI run of commit 8cae89f. It is one parameter of the design, used unchanged at every corner.
A trial that sees no 16 periods within its time-out ends the calibration with fail and done
asserted and the power-on code 128 on trim. fail is also asserted when the chosen code is 0 or
255, since the best code may then lie beyond the array.

.. figure:: img/calibration_logic.png

   A calibration around the model with the fitted parameters of tt and the carrier at the
   input (``logic`` bench, case ``corner_tt``, CI run of commit 501c6ba, which chose code 89
   in 2759 us). osc is drawn as a band at this scale.

Calibration accuracy
~~~~~~~~~~~~~~~~~~~~

The logic sets the oscillation to 16 clock periods over TARGET, so an error of the reference
clock moves the centre frequency by the same fraction. The other terms of the calibration
error leave 0.7% of the 1.5% limit to the clock, which must therefore lie within 0.7% of
8 MHz over temperature and life.

.. list-table:: Centre frequency error budget at the temperature and supply of the calibration
   :header-rows: 1

   * - Term
     - Budget
   * - quantisation, half a trim step
     - 0.4%
   * - spread of the ratio of oscillation to centre frequency
     - 0.3%
   * - count, one clock in 1296 with the synchroniser
     - 0.1%
   * - reference clock
     - 0.7%
   * - total
     - 1.5%

.. list-table:: wavrel_cal ports
   :header-rows: 1
   :widths: 14 10 76

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - Reference clock, 8 MHz.
   * - rst_n
     - input
     - Asynchronous reset, active low. trim returns to 128 and every other output to 0.
   * - start
     - input
     - Asynchronous, through a two-stage synchroniser. A rising edge starts a calibration.
       Ignored while busy and while it stays high from reset.
   * - osc
     - input
     - From the section's squarer, asynchronous, through a two-stage synchroniser.
   * - trim[7:0]
     - output
     - Trim code, 128 after reset.
   * - osc_en
     - output
     - High while the section oscillates.
   * - busy
     - output
     - High from start to done.
   * - done
     - output
     - High once a calibration has ended, until the next start or reset.
   * - fail
     - output
     - With done: a time-out, or a chosen code of 0 or 255.

.. list-table:: wavrel_cal parameter
   :header-rows: 1

   * - Parameter
     - Default
     - Function
   * - TARGET
     - 1296
     - Clock count over 16 periods of osc at the wanted centre frequency.

Temperature drift
~~~~~~~~~~~~~~~~~

The chosen code holds the centre frequency within 1.5% only near the die temperature at
which the calibration ran. R1 and R2 are rhigh, whose temperature coefficient the trim
cancels at that temperature alone. With the code of tt (89) held, the centre frequency lies
13.53% low at -40 C, 0.13% high at 27 C and 14.03% high at 85 C, a drift of +0.20%/K below
27 C and +0.24%/K above it. From the error left at 27 C, 1.5% is crossed after 5.7 K of
warming. These figures are rows held_cold, held_room, held_hot, drift_low, drift_high and
hold_span of the ``trim`` bench, run on the extracted core at tt at commit 93a5e1d.

A new calibration must therefore be started, with start falling and rising again, whenever
the die temperature has moved by more than 5 K since the last one. out is not valid while
busy is high, for about 3 ms.

Electrical characteristics
--------------------------

The section's rows were simulated with the OTA, the resistors and the main capacitors
extracted from their layouts and the bias, signal ground, squarer and trim array as
schematics with estimated wire loads ("extracted core"). The corners are tt (1.2 V, 27 C),
ss_cold (ss, 1.08 V, -40 C, resistors and capacitors wcs) and ff_hot (ff, 1.32 V, 85 C,
bcs). Mismatch figures are 16 fixed-seed samples at tt, and 8 at ss_cold for the oscillation.
Every figure comes from the CI run of commit 501c6ba unless its source names another run.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 12 24

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Source
   * - Centre frequency error at the best code
     - -0.15%
     - +0.13%
     - +0.23%
     - within 1.5%
     - extracted core, corners and mismatch
   * - Centre frequency error at the code the logic chooses
     - -0.09%
     - +0.11%
     - +0.11%
     - within 1.5%
     - model at each corner
   * - Model against transistors, same code
     - -0.02%
     - -0.02%
     - +0.00%
     - within 1%
     - model and extracted core
   * - Q, q pins 2'b10
     - 9.47
     - 9.96
     - 10.30
     - 8.5 to 11.5
     - extracted core, corners and mismatch
   * - Gain at the centre frequency
     - -0.67 dB
     - -0.28 dB
     - +0.01 dB
     - within 2 dB
     - extracted core, corners and mismatch
   * - Gain of the carrier from the input, from power-up
     - -0.35 dB
     - -0.29 dB
     - -0.28 dB
     - within 2 dB
     - extracted core, ``chain``
   * - THD, 400 mVpp at the centre frequency
     - -85.6 dBc
     - -77.4 dBc
     - -73.1 dBc
     - at most -50 dBc
     - extracted core
   * - Output noise, 1 kHz to 1 MHz
     - 142 uV
     - 151 uV
     - 154 uV
     - at most 200 uV
     - extracted core, .noise
   * - Supply current at rest, 1.2 V, 27 C
     -
     - 236 uA
     -
     - at most 300 uA
     - extracted core
   * - Best trim code
     - 12
     - 89
     - 232
     - 8 to 247
     - extracted core
   * - Ratio of oscillation to centre frequency, 400 mVpp carrier
     - 0.98704
     - 0.98745
     - 0.98749
     - 0.9878 within 0.15%
     - extracted core, ``osc``
   * - Ratio of oscillation to centre frequency, code 128, ss_cold
     - 0.98785
     - 0.98797
     - 0.98803
     - 0.9878 within 0.15%
     - extracted core, no carrier, 8 samples
   * - Oscillation regular after osc_en, code 128
     - 54 us
     - 148 us
     - 274 us
     -
     - extracted core, corners and 8 samples at ss_cold
   * - First trial's time-out less the end of its count, code 128
     - 186 us
     - 317 us
     - 395 us
     - at least 0
     - extracted core, corners and 8 samples at ss_cold
   * - Calibration time
     - 2.68 ms
     - 2.76 ms
     - 2.98 ms
     -
     - logic around the model
   * - Centre frequency error at the code the logic chooses, transistors
     - -0.11%
     - +0.16%
     - +0.16%
     - within 1.5%
     - logic around the extracted core, ``make calibrate`` at commit 92657ab
   * - Calibration time, transistors
     - 2.71 ms
     - 2.78 ms
     - 3.01 ms
     -
     - logic around the extracted core, ``make calibrate`` at commit 92657ab
   * - OTA phase margin in the section
     - 58.1 deg
     - 64.7 deg
     - 70.3 deg
     - at least 45 deg
     - extracted core
   * - Signal-ground buffer phase margin, vcm pin with 20 pF
     - 55.9 deg
     - 61.2 deg
     - 65.7 deg
     - at least 45 deg
     - extracted core
   * - Bias and signal ground at the operating point after a 1 us ramp
     - 0.00 us
     - 0.03 us
     - 0.16 us
     - at most 50 us
     - extracted core

The untrimmed centre frequency at the nominal code 89 lies 36.9% low at ss_cold and 67.6%
high at ff_hot. The largest step of the array is 0.83% of the centre frequency, at code 0, and
the centre frequency falls with every code at each corner (``make sweep`` at commit 501c6ba).

Curves
------

.. figure:: img/response.png

   Response at codes 0, 128, 255 and the best code at tt, extracted core (``trim``).

.. figure:: img/centre_code.png

   Centre frequency against the trim code at each corner, extracted core (``make sweep``).

.. figure:: img/calibration.png

   Top: out after osc_en rises at code 128, tt, extracted core, no carrier (``osc_first``). Bottom:
   the trial codes of a calibration around the model with tt's parameters and the carrier at
   the input (``model``).

``tclsh scripts/plot_curves.tcl`` generates these images with gnuplot from a signoff run's
folders and those of ``make sweep`` (``make curves``). The images here were generated from the
folders of the CI run of commit 501c6ba and of ``make sweep`` at the same commit.

Model
-----

``model/wavrel.va`` holds the module ``wavrel`` with the top cell's pins in their order,
vcm included, and reads like the section's equations. vcm is driven from the model's signal
ground through r_vcm (10 kOhm). With the code read from the trim pins, the centre frequency is
f0 = 1/(2 pi r_eff (c_fixed + code c_unit)). The bandpass is two states with the pole pair at
f0 and Q, and its gain at f0 is gain_db from a 1 kOhm source. While osc_en is high the poles
move to ratio times f0 with a negative damping of 1/q_osc, limited as a Van der Pol oscillator
to the amplitude of the transistors, the input is scaled by isolation, and the squarer drives
osc. ngspice adds no noise, so the rising edge of osc_en steps out by kick to start the
oscillation. The model is continuous-time only.

The ``model`` bench fits its parameters at each corner from the extracted core: f0, Q and gain
from AC runs at codes 0, 128 and 255 and at the code nearest 100 kHz, kick and q_osc from a
transient of the osc_en edge, and ratio and amplitude from an oscillation with a 400 mVpp
carrier and an equal 200 kHz tone at the input, read from the logic's settle wait after a code
change and over the regular run only. It stops if osc gives a missing or extra edge against the
periods of out. The table gives the parameters of the CI run of commit 501c6ba.

.. list-table:: Fitted parameters
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - r_eff (kOhm, with c_unit = 143 fF)
     - 52.94
     - 84.52
     - 31.32
   * - c_fixed (pF)
     - 17.31
     - 17.13
     - 17.60
   * - q_mid
     - 9.96
     - 9.99
     - 9.92
   * - gain_db (dB)
     - -0.28
     - -0.33
     - -0.27
   * - ratio
     - 0.98742
     - 0.98747
     - 0.98708
   * - q_osc
     - 8.69
     - 8.12
     - 10.00
   * - amplitude (V peak)
     - 0.274
     - 0.229
     - 0.321
   * - kick (mV)
     - 4.6
     - 3.2
     - 6.2
   * - isolation
     - 3.2e-5
     - 2.5e-5
     - 4.9e-5

Output and the ADC
------------------

The rows hold with a static 5 pF load on out. The ADC's sampling capacitor instead connects
for a track phase and arrives with the residue of its last conversion. Each arrival moves
charge into out, which the OTA must return while the section's own response rings on at its
centre frequency.

The ADC's capacitor must be reset to signal ground (vdd/3) before each track phase, and the
track phase must last at least 102 ns with switches of 200 Ohm or less. The vcm pin can serve
as that reset level. Through its 10 kOhm a 5 pF capacitor settles with a time constant of
50 ns, to 0.2% in about 310 ns. A capacitor that arrives discharged is not supported, since
the charge it draws at every conversion distorts the section's output beyond -50 dBc at tt and
ss_cold even with a 900 ns track phase.

.. list-table:: THD of the held samples, 400 mVpp at the output, 5 pF and 200 Ohm switches
   :header-rows: 1

   * - Corner
     - Static 5 pF
     - Shortest track, reset to vdd/3
     - Shortest track, reset to the vcm pin
     - Shortest track, discharged
     - Discharged, 900 ns track
   * - tt
     - -76.8 dBc
     - 75 ns
     - 88 ns
     - not reached
     - -48.5 dBc
   * - ss_cold
     - -84.2 dBc
     - 102 ns
     - 102 ns
     - not reached
     - -44.0 dBc
   * - ff_hot
     - -72.8 dBc
     - 75 ns
     - 75 ns
     - 171 ns
     - -51.6 dBc

The figures come from the ``sampler`` bench of ``corners/sampler.toml``, the bench of ``make
sampler``, run on the extracted core at commit 501c6ba with one corner each side by side. The
bench converts at about 960 kS/s, 48 conversions over 5 periods of the centre frequency at the
best code, and computes THD from the held samples up to the ninth harmonic. Each conversion
tracks from its start, holds, and then resets the capacitor through a second switch to an
ideal vdd/3, to the vcm pin, or to ground. The ADC's switches are ideal switches of 200 Ohm
with 1 ns edges, since they lie outside the IP. The search halves the track phase between
20 ns and 900 ns against -50 dBc and assumes that THD improves with a longer track phase. At
tt the reset to vdd/3 met the limit at 75 ns by 0.004 dB and the reset to the pin missed it
there by 0.07 dB, so both lie at the limit near 75 ns, and ss_cold sets the 102 ns of the
interface for both.

Supply rejection
----------------

A source that returns to the vcm pin follows signal ground, which is vdd/3, so an ADC that
takes vdd/3 as its reference sees the ripple at out less one third of the ripple on vdd. A
source that returns to ground sees the ripple at out whole. Both are given per volt of ripple
on vdd.

.. list-table:: Ripple at out per volt on vdd
   :header-rows: 1

   * - Corner
     - Frequency
     - Source on vcm, out less vdd/3
     - Source on ground, out
   * - tt
     - 10 kHz
     - -59.0 dB
     - -9.5 dB
   * - tt
     - 100 kHz
     - -16.2 dB
     - -1.9 dB
   * - tt
     - 1 MHz
     - -23.2 dB
     - -9.7 dB
   * - ss_cold
     - 10 kHz
     - -59.5 dB
     - -9.5 dB
   * - ss_cold
     - 100 kHz
     - -15.5 dB
     - -1.8 dB
   * - ss_cold
     - 1 MHz
     - -21.4 dB
     - -9.8 dB
   * - ff_hot
     - 10 kHz
     - -56.4 dB
     - -9.5 dB
   * - ff_hot
     - 100 kHz
     - -16.5 dB
     - -2.0 dB
   * - ff_hot
     - 1 MHz
     - -25.0 dB
     - -9.7 dB

The figures come from the ``psrr`` bench at the best code of each corner in the CI run of
commit 501c6ba. Both hookups reject least at 100 kHz, in the section's passband, where a
source on ground sees about -2 dB and a source on the vcm pin about -16 dB.

Layout
------

.. figure:: img/wavrel_ota.png

   wavrel_ota, 16833 um2.

.. figure:: img/wavrel_res.png

   wavrel_res, 16587 um2.

.. figure:: img/wavrel_cmain.png

   wavrel_cmain, 32242 um2.

Changes from the specification
------------------------------

The trim array has 8 bits in place of 6. rhigh's sheet resistance and temperature
coefficient and the MIM tolerance move the untrimmed centre frequency over 2.9 to 1 in
capacitance, which a range of plus and minus 35% cannot reach, and 6 bits over that range
give a 3% step, twice the whole error budget.

The fixed part of each capacitor is 16.5 pF with 143 fF units, larger than the 6-bit plan
needed, so that the best code lies between 12 and 233 at the three corners and calibration
keeps at least 10 codes of margin at each end of the array.

R1a is opened near node A by a series switch and its input end is tied to signal ground while
osc_en is high. Without this a 400 mVpp carrier at the input locks the calibration
oscillation once it lies within 1% of the carrier, and the chosen code ends 1 to 2.5% low.

The K switch limits the oscillation softly. Its channel saturates once its segment carries more
than about 50 mV, so the loop gain settles before the OTA clips and the ratio of oscillation to
centre frequency holds within 0.01% over the corners. An oscillation limited by the OTA moved
that ratio by several percent between corners.
