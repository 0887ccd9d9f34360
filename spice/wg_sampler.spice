* Sampling channel
.subckt wg_sampler vdd vss inp inn cal_p cal_n vcm vcmi topp topn trk trke amp sel pol

* Sampling capacitors, top plate (c0) towards the amplifier
xcp1 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcp2 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcp3 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcp4 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcn1 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcn2 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcn3 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcn4 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* Bottom plates to the signal input
xsigp inp bottom_p sig_on sig_b vdd vss wg_sampler_boot
xsign inn bottom_n sig_on sig_b vdd vss wg_sampler_boot
* Bootstrapped, so the channel charge and Ron do not follow the input. The
* transmission gate it replaces (200 um NMOS, 400 um PMOS) put about 0.7 pF of
* gate on each input and read -46 dB THD at ss, -40 C and 1.62 V.

* Bottom plates to the calibration input, direct and crossed
xcal0p cal_p bottom_p cal0_on cal0_off vdd vss wg_sampler_tgate units=10
xcal0n cal_n bottom_n cal0_on cal0_off vdd vss wg_sampler_tgate units=10
xcal1p cal_n bottom_p cal1_on cal1_off vdd vss wg_sampler_tgate units=10
xcal1n cal_p bottom_n cal1_on cal1_off vdd vss wg_sampler_tgate units=10
* 50/100 um: the calibration levels are DC, so only the track time matters

* Bottom plates to vcm while amplifying
xvcmp vcm bottom_p amp_on amp_off vdd vss wg_sampler_tgate units=8
xvcmn vcm bottom_n amp_on amp_off vdd vss wg_sampler_tgate units=8
* 40/80 um

* Top plates to vcmi while tracking
* These carry only common-mode charge, so they are small, which keeps the kick
* into vcmi small.
xresetpp top_p reset_off vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xresetnp top_p reset_on vcmi vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetpn top_n reset_off vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xresetnn top_n reset_on vcmi vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Short the top plates while tracking
* The differential sampling current flows through this switch, not through
* vcmi. About 300 ohm at ss, -40 C and 1.62 V, so 150 ohm a side in series with
* the 200 ohm source. Its junctions sit on the top plates, which are reset
* every track, so they lower the gain by about 0.5% but add no memory. Its
* turn-off charge is common mode and lifts the amplifier inputs by 10 to 20 mV.
xshort top_p reset_off top_n vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=8.7 as=8.7 pd=63.48 ps=63.48

* Top plates to the amplifier inputs
* PMOS only and small, because their junctions on topp and topn add to Cp and
* carry the previous sample into the next one. An NMOS at vcmi (1.1 to 1.2 V)
* barely conducts at ss, so it added only junction. Min's gate current while
* the amplifier settles flows through this switch, and 1.5 um left ainp still
* moving 0.3 mV at the end of the phase with a 12/1 Min.
xapp topp amp_off top_p vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58
xapn topn amp_off top_n vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58

* Cancel the one-sample memory
* topp and topn carry about 20 fF a side that no phase resets, so each sample
* kept about 1.6% of the one before. While this channel tracks, xa takes topp
* and xb takes topn, which then hold the other channel's sample; while it
* amplifies, they hand that charge over crossed. The other channel's pair does
* the same in turn, so two capacitors of opposite charge meet that memory on
* each input. Each is about 9.5 fF with its wire, set by the memory that the
* sampler_channel bench reads.
xcxa xa vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcxb xb vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* Small PMOS, as for xapp: the nodes sit near vcmi, and their junctions add to
* topp and topn.
xxat xa amp_off topn vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78
xxar xa reset_off topp vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78
xxbt xb amp_off topp vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78
xxbr xb reset_off topn vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78

* Decode the input select
xselinv sel sel_b vdd vss wg_sampler_inv wn=1 wp=2
xpolinv pol pol_b vdd vss wg_sampler_inv wn=1 wp=2
xsigdec trk sel_b sig_b vdd vss wg_sampler_nand2 wn=4 wp=4
xcal0dec trk sel pol_b cal0_b vdd vss wg_sampler_nand3 wn=3 wp=2
xcal1dec trk sel pol cal1_b vdd vss wg_sampler_nand3 wn=3 wp=2

* Drive the signal switch
xsigon sig_b sig_on vdd vss wg_sampler_inv wn=2 wp=4

* Drive the calibration switches
xcal0on cal0_b cal0_on vdd vss wg_sampler_inv wn=3 wp=6
xcal0pre cal0_b cal0_pre vdd vss wg_sampler_inv wn=1.5 wp=3
xcal0off cal0_pre cal0_off vdd vss wg_sampler_inv wn=6 wp=12
xcal1on cal1_b cal1_on vdd vss wg_sampler_inv wn=3 wp=6
xcal1pre cal1_b cal1_pre vdd vss wg_sampler_inv wn=1.5 wp=3
xcal1off cal1_pre cal1_off vdd vss wg_sampler_inv wn=6 wp=12

* Drive the top-plate reset, PMOS gate first
xresetoff trke reset_off vdd vss wg_sampler_inv wn=4 wp=12
xreseton reset_off reset_on vdd vss wg_sampler_inv wn=1 wp=2

* Drive the amplify switches
* The PMOS gates take amp's first inversion, so the top-plate switch is one
* stage from amp and the vcm switches two.
xampoff amp amp_off vdd vss wg_sampler_inv wn=6 wp=12
xampon amp_off amp_on vdd vss wg_sampler_inv wn=4 wp=8

* Estimated wire loads
cw1 top_p vss 2f
cw2 top_n vss 2f
cw3 topp vss 1.5f
cw4 topn vss 1.5f
cw5 bottom_p vss 5f
cw6 bottom_n vss 5f
cw7 sig_on vss 3f
cw8 xa vss 1f
cw9 xb vss 1f
.ends wg_sampler

* Bootstrapped NMOS signal switch
* The gate sits at in plus about 0.8 vdd while on. Every device sees at most vdd
* between its terminals, except the gates of xmain and xbi to the substrate,
* which see up to 2.64 V at ff across an inverted channel.
.subckt wg_sampler_boot in out on hold vdd vss
xmain in gate out vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xcb top bottom sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* boot capacitor about 0.8 pF, four times the gate node

* Recharge the boot capacitor while holding
xhb bottom hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xht top gate vdd top sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* n-well on top, which rises above vdd while tracking

* Pull the gate down while holding, through a cascode against the boosted level
xg1 gate vdd gmid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg2 gmid hold vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Lift the gate onto the capacitor while tracking
xtg gate pass top top sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xxh pass on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxb pass on bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbi bottom gate in vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends wg_sampler_boot

* Transmission gate of units fingers: 5 um lvt NMOS and 2 x 5 um lvt PMOS a unit
* One device with nf fingers each, so the netlist stays small for whole-circuit runs.
.subckt wg_sampler_tgate a b on off vdd vss units=1
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w={5*units} l=0.15 nf={units}
+ ad={1.45*units} as={1.45*units} pd={10.58*units} ps={10.58*units}
xp a off b vdd sky130_fd_pr__pfet_01v8_lvt w={10*units} l=0.35 nf={2*units}
+ ad={2.9*units} as={2.9*units} pd={21.16*units} ps={21.16*units}
.ends wg_sampler_tgate

.subckt wg_sampler_inv in out vdd vss wn=1 wp=2
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends wg_sampler_inv

.subckt wg_sampler_nand2 a b out vdd vss wn=2 wp=2
xna out a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends wg_sampler_nand2

.subckt wg_sampler_nand3 a b c out vdd vss wn=3 wp=2
xna out a mid1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpc out c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends wg_sampler_nand3
