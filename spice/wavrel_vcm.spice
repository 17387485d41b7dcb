.subckt wavrel_vcm vdd vss vcm ibias

* bias mirror
xbias ibias ibias vdd vdd sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ mirror unit at 5 uA, low overdrive
xtail tail ibias vdd vdd sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ two units, 10 uA
xsource vcm ibias vdd vdd sg13_lv_pmos w=70u l=2u ng=7 as=14.8p ad=14.8p ps=82.96u pd=82.96u $ seven units, 35 uA against about 5.5 uA of return at 400 mVpp

* divider
xdivtop1 vdd div1 vss rhigh w=0.5u l=135u b=0 $ 440k unit, three draw about 0.9 uA
xdivtop2 div1 tap vss rhigh w=0.5u l=135u b=0
xdivbot tap vss vss rhigh w=0.5u l=135u b=0

* filter
xfilt1 tap f1 vss rhigh w=0.5u l=90u b=0 $ 292k unit, six with 34 pF put the pole near 2.7 kHz
xfilt2 f1 f2 vss rhigh w=0.5u l=90u b=0
xfilt3 f2 f3 vss rhigh w=0.5u l=90u b=0
xfilt4 f3 f4 vss rhigh w=0.5u l=90u b=0
xfilt5 f4 f5 vss rhigh w=0.5u l=90u b=0
xfilt6 f5 ref vss rhigh w=0.5u l=90u b=0

* a third of the filter capacitance goes to vdd and two thirds to vss, so ref follows vdd/3
* through a supply ramp instead of lagging by the filter time constant. the filter is kept
* below 2 Mohm because the simulator's 10 Gohm node shunts would otherwise pull ref down by
* over 1% at ss_cold.
xcapup1 ref vdd cap_cmim w=50u l=50u $ 3.8 pF unit, the split ratio sets vdd/3
xcapup2 ref vdd cap_cmim w=50u l=50u
xcapup3 ref vdd cap_cmim w=50u l=50u
xcapdown1 ref vss cap_cmim w=50u l=50u
xcapdown2 ref vss cap_cmim w=50u l=50u
xcapdown3 ref vss cap_cmim w=50u l=50u
xcapdown4 ref vss cap_cmim w=50u l=50u
xcapdown5 ref vss cap_cmim w=50u l=50u
xcapdown6 ref vss cap_cmim w=50u l=50u

* power-up bypass
* the input pair's gate charge lands on ref while the tail comes up (up to 8 mV), which the filter
* alone clears only after about 100 us. kick shorts the filter resistor until delay is close to vdd,
* 17 to 36 us after a fast ramp. on a slow ramp delay follows vdd, kick stays low and the filter
* settles during the ramp.
xdelayres vdd delay vss rhigh w=0.5u l=3240u b=0 $ 10.5M, with 3 pF a 32 us time constant
xdelaycap delay vss cap_cmim w=45u l=45u $ 3 pF delay capacitor
xkickup kick delay vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stronger than xkickdown, so kick falls only once delay is near vdd
xkickdown kick delay vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, limits crowbar current while delay crosses
xbypass tap kick ref vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, its turn-off charge moves ref by well under 1 mV

* input pair, own well
xinplus stage ref tail tail sg13_lv_pmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u $ weak inversion for gm, area for flicker noise at 100 kHz
xinminus mirror vcm tail tail sg13_lv_pmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u

* mirror load
xmirrord mirror mirror vss vss sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ long for first-stage gain, vgs close to the output stage
xmirror stage mirror vss vss sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* output stage
* vcm carries no decoupling capacitor. 5 pF on vcm would leave only about 46 degrees of phase margin.
xsink vcm stage vss vss sg13_lv_nmos w=56u l=2u ng=14 as=11.84p ad=10.64p ps=69.92u pd=61.32u $ weak inversion at 35 uA, its gm sets the output impedance

* compensation
xzero stage zero vss rppd w=1u l=10u b=0 $ 2.6k, about twice 1/gm of xsink, moves the zero into the left half plane
xmiller zero vcm cap_cmim w=32u l=32u $ 1.5 pF, unity-gain frequency near 10 MHz

.ends wavrel_vcm
