* wg_core local-feedback amplifier
.subckt wg_core vdd vss ainp ainn outp outn vcm vbcm vbp vbpc vbn iref p1 p2
+ c4 c3 c2 c1 c0 dp gp dn gn vctl cmg

* Loop-break pairs dp/gp, dn/gn (local loop at the second-stage gate) and
* vctl/cmg (CM loop at the actuator gate) are joined by the level above.
* Only the stability bench opens them.

* Min bulk: tied to its own source S in an isolated p-well over deep n-well,
* so the follower gain is near 1 and free of body effect. The p-well to
* deep n-well junction is not drawn here as a diode, because the kit's pw2dn
* model stops ngspice at the initial operating point. Magic extracts it from
* the drawn core as a capacitance from S to vdd.

* half p: follower and fixed current I1
xm1p dcp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
* I1 = 100 uA, which slews Cc at about 1.2 V/ns. Its mismatch appears as RF times
* the current difference at the output, the largest offset term, so the device is large.
xm1cp dp vbpc dcp vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* cascode keeps D high impedance for the loop gain
xminp dp ainp sp sp sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* The follower keeps only gm/(gm + gds) of the input, and that share moves with
* Min's Vds, so L = 1. Cgs is bootstrapped by the follower and Cgd stays small.

* half p: tail I2 from the shared reference, cascoded
xm2p tp iref vss vss sky130_fd_pr__nfet_01v8 w=104 l=2 ad=30.16 as=30.16 pd=208.58 ps=208.58
* 6.5 times the reference diode, about 150 uA, so RF carries I2 - I1 at vctl near vbcm
xm2cp sp vbn tp vss sky130_fd_pr__nfet_01v8_lvt w=65 l=1 ad=18.85 as=18.85 pd=130.58 ps=130.58
* Any conductance at S adds to 1/RD and sets gain, so the tail is cascoded. The
* cascode gate shares vbn, which leaves the tail device about 0.2 V of Vds.
* Keep the cascode short. From S it looks like its ro in series with tp's
* capacitance, which draws current from RF until tp settles. At 100/2 that
* tail lasted about 1.4 ns at ss and left 3 to 5 mV at the end of ph2.

* half p: class-A second stage
xmp2p outp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=0.35 ad=20.88 as=20.88 pd=144.58 ps=144.58
* lvt and wide for a low Vsg, so D leaves Min its Vds at ss_cold and 1.62 V
xmn3p outp vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
* 15 bias units, about 380 uA, sinks the 0.5 pF load and the RF current
xccp dp outp sky130_fd_pr__cap_mim_m3_1 w=8 l=8 mult=1
* Cc about 130 fF
xcfp outp sp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 mult=1
* CF about 27 fF across RF cancels the lead that the capacitance on S gives the
* feedback divider, so the step neither overshoots nor depends on the array's
* internal nodes. A larger CF leaves a slow tail of RF times CF.

* half n: follower and fixed current I1
xm1n dcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
xm1cn dn vbpc dcn vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xminn dn ainn sn sn sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* half n: tail I2, cascoded
xm2n tn iref vss vss sky130_fd_pr__nfet_01v8 w=104 l=2 ad=30.16 as=30.16 pd=208.58 ps=208.58
xm2cn sn vbn tn vss sky130_fd_pr__nfet_01v8_lvt w=65 l=1 ad=18.85 as=18.85 pd=130.58 ps=130.58

* half n: class-A second stage
xmp2n outn gn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=0.35 ad=20.88 as=20.88 pd=144.58 ps=144.58
xmn3n outn vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xccn dn outn sky130_fd_pr__cap_mim_m3_1 w=8 l=8 mult=1
xcfn outn sn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 mult=1

* RD, seven units each side to the common node
* RF carries about 0.4 V of DC drop, so its mismatch is an output offset, and the
* units are 2.85 um wide for matching, a width the kit draws.
xrdp1 sp rd1p vss sky130_fd_pr__res_high_po w=2.85 l=6.48
xrdp2 rd1p rd2p vss sky130_fd_pr__res_high_po w=2.85 l=6.48
xrdp3 rd2p rd3p vss sky130_fd_pr__res_high_po w=2.85 l=6.48
xrdp4 rd3p rd4p vss sky130_fd_pr__res_high_po w=2.85 l=6.48
xrdp5 rd4p rd5p vss sky130_fd_pr__res_high_po w=2.85 l=6.48
xrdp6 rd5p rd6p vss sky130_fd_pr__res_high_po w=2.85 l=6.48
xrdp7 rd6p rdx vss sky130_fd_pr__res_high_po w=2.85 l=6.48
xrdn1 sn rd1n vss sky130_fd_pr__res_high_po w=2.85 l=6.48
xrdn2 rd1n rd2n vss sky130_fd_pr__res_high_po w=2.85 l=6.48
xrdn3 rd2n rd3n vss sky130_fd_pr__res_high_po w=2.85 l=6.48
xrdn4 rd3n rd4n vss sky130_fd_pr__res_high_po w=2.85 l=6.48
xrdn5 rd4n rd5n vss sky130_fd_pr__res_high_po w=2.85 l=6.48
xrdn6 rd5n rd6n vss sky130_fd_pr__res_high_po w=2.85 l=6.48
xrdn7 rd6n rdx vss sky130_fd_pr__res_high_po w=2.85 l=6.48

* RF fixed section, eleven units, so RF/RD is 11/7 with every segment off
xrfp1 outp rf1p vss sky130_fd_pr__res_high_po w=2.85 l=6.48
xrfp2 rf1p rf2p vss sky130_fd_pr__res_high_po w=2.85 l=6.48
xrfp3 rf2p rf3p vss sky130_fd_pr__res_high_po w=2.85 l=6.48
xrfp4 rf3p rf4p vss sky130_fd_pr__res_high_po w=2.85 l=6.48
xrfp5 rf4p rf5p vss sky130_fd_pr__res_high_po w=2.85 l=6.48
xrfp6 rf5p rf6p vss sky130_fd_pr__res_high_po w=2.85 l=6.48
xrfp7 rf6p rf7p vss sky130_fd_pr__res_high_po w=2.85 l=6.48
xrfp8 rf7p rf8p vss sky130_fd_pr__res_high_po w=2.85 l=6.48
xrfp9 rf8p rf9p vss sky130_fd_pr__res_high_po w=2.85 l=6.48
xrfp10 rf9p rf10p vss sky130_fd_pr__res_high_po w=2.85 l=6.48
xrfp11 rf10p sp vss sky130_fd_pr__res_high_po w=2.85 l=6.48
xrfn1 outn rf1n vss sky130_fd_pr__res_high_po w=2.85 l=6.48
xrfn2 rf1n rf2n vss sky130_fd_pr__res_high_po w=2.85 l=6.48
xrfn3 rf2n rf3n vss sky130_fd_pr__res_high_po w=2.85 l=6.48
xrfn4 rf3n rf4n vss sky130_fd_pr__res_high_po w=2.85 l=6.48
xrfn5 rf4n rf5n vss sky130_fd_pr__res_high_po w=2.85 l=6.48
xrfn6 rf5n rf6n vss sky130_fd_pr__res_high_po w=2.85 l=6.48
xrfn7 rf6n rf7n vss sky130_fd_pr__res_high_po w=2.85 l=6.48
xrfn8 rf7n rf8n vss sky130_fd_pr__res_high_po w=2.85 l=6.48
xrfn9 rf8n rf9n vss sky130_fd_pr__res_high_po w=2.85 l=6.48
xrfn10 rf9n rf10n vss sky130_fd_pr__res_high_po w=2.85 l=6.48
xrfn11 rf10n sn vss sky130_fd_pr__res_high_po w=2.85 l=6.48

* RF trim segments, binary resistances from about 60 kOhm (bit 4) to 955 kOhm (bit 0)
* A set bit closes its gate and adds conductance, so a higher code lowers the gain.
* The fixed segment of about 57 kOhm trims RF/RD to 1.349 with every bit off, so
* code 16 sits midway in the corners' spread about a gain of 2 after the sampler's loss.
xrfxp outp sp vss sky130_fd_pr__res_high_po_0p35 l=51.5
xrfxn outn sn vss sky130_fd_pr__res_high_po_0p35 l=51.5
xsg4p outp sp c4 c4b vdd vss wg_core_trim length=53.46 gate=8
xsg3p outp sp c3 c3b vdd vss wg_core_trim length=107.47 gate=4
xsg2p outp sp c2 c2b vdd vss wg_core_trim length=215.48
xsg1p outp sp c1 c1b vdd vss wg_core_trim length=431.5
xsg0p outp sp c0 c0b vdd vss wg_core_trim length=863.5
xsg4n outn sn c4 c4b vdd vss wg_core_trim length=53.46 gate=8
xsg3n outn sn c3 c3b vdd vss wg_core_trim length=107.47 gate=4
xsg2n outn sn c2 c2b vdd vss wg_core_trim length=215.48
xsg1n outn sn c1 c1b vdd vss wg_core_trim length=431.5
xsg0n outn sn c0 c0b vdd vss wg_core_trim length=863.5

* Complements of the trim code
xiv4 c4 c4b vdd vss wg_core_inv
xiv3 c3 c3b vdd vss wg_core_inv
xiv2 c2 c2b vdd vss wg_core_inv
xiv1 c1 c1b vdd vss wg_core_inv
xiv0 c0 c0b vdd vss wg_core_inv

* Shared I2 reference and CM actuator
* CM loop signs: vocm up -> vctl up (+, capacitive sense) -> Icm up (+, Mcm)
* -> I2 down (-, reference starved) -> vocm down (+, RF (I2 - I1)).
* One inversion in the loop, so it is negative feedback.
xm2r iref iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* diode carries iref - Icm, about 23 uA
xmcm iref cmg vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
* Mcm matches its replica in wg_bias at vctl = vbcm; wide for gm, so the CM DC gain is near 10
xcn2g iref vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
* filters switching kicks off the shared tail gate

* SC CMFB: CF1 sense pair, hold capacitor, two CF2 refresh sets
xcf1p outp vctl sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9 mult=1
xcf1n outn vctl sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9 mult=1
* CF1 about 50 fF a side
xch vctl vss sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5 mult=1
xchd vctl vdd sky130_fd_pr__cap_mim_m3_1 w=13 l=13 mult=1
* Ch about 0.9 pF keeps the fast CM gain (CF1 divider) under 2.5. About 0.38 of it
* goes to vdd, so the supply ramp lifts vctl towards its settled level (0.63 to
* 0.69 V) instead of leaving it at zero with the tail fully on.
xcfa outp outn vctl vcm vbcm p1 p1b p2 p2b vdd vss wg_core_cmfb_set
xcfb outp outn vctl vcm vbcm p2 p2b p1 p1b vdd vss wg_core_cmfb_set
* set a refreshes in p2 and senses in p1, set b the reverse

* Phase complements for the CMFB gates
xivp1 p1 p1b vdd vss wg_core_inv
xivp2 p2 p2b vdd vss wg_core_inv

.ends wg_core

* wg_core inverter
.subckt wg_core_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends wg_core_inv

* wg_core transmission gate, small: segments carry microamps
* The two largest segments get wider gates, because the gate's Ron in series moves
* their conductance with temperature and with the S level.
.subckt wg_core_tg a b en enb vdd vss gate=2
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w={gate} l=0.15 ad={0.29*gate} as={0.29*gate} pd={2*gate+0.58} ps={2*gate+0.58}
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w={gate} l=0.35 ad={0.29*gate} as={0.29*gate} pd={2*gate+0.58} ps={2*gate+0.58}
.ends wg_core_tg

* Trim segment and its gate at the S end
* The segments use the width-specific model, which Magic extracts and which reads
* about 13% above the generic model at w = 0.35. Each lower bit has twice the
* resistance, head included.
.subckt wg_core_trim out s en enb vdd vss length=53.46 gate=2
xr out t vss sky130_fd_pr__res_high_po_0p35 l={length}
xg t s en enb vdd vss wg_core_tg gate={gate}
.ends wg_core_trim

* CMFB refresh set: CF2 pair across vcm/vbcm in ref phase, across out/vctl in sense phase
.subckt wg_core_cmfb_set outp outn vctl vcm vbcm sen senb ref refb vdd vss
xcp tp bp sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 mult=1
xcn tn bn sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 mult=1
* CF2 about 25 fF a side, a refresh step of about 7% each phase
xsop outp sen senb tp vdd vss wg_core_sw
xson outn sen senb tn vdd vss wg_core_sw
xsvp vcm ref refb tp vdd vss wg_core_sw
xsvn vcm ref refb tn vdd vss wg_core_sw
xscp bp sen vctl vss wg_core_nsw
xscn bn sen vctl vss wg_core_nsw
xsbp bp ref vbcm vss wg_core_nsw
xsbn bn ref vbcm vss wg_core_nsw
.ends wg_core_cmfb_set

* CMFB transmission gate at the output level
* lvt devices, because at ss_cold and 1.62 V a regular gate at 0.9 to 1 V barely
* conducts, and the refresh then took over 1 us to settle the output common mode
.subckt wg_core_sw a en enb b vdd vss
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends wg_core_sw

* CMFB NMOS switch at the control level, 0.6 to 0.7 V
* lvt, because a regular device there sees about 0.9 V of gate drive against a
* body-raised threshold at ss_cold and 1.62 V. It left the CF2 bottom plates
* floating, and each full-scale residue pumped charge off vctl, so the output
* common mode climbed by about 15 mV per large step.
.subckt wg_core_nsw a en b vss
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends wg_core_nsw
