* wg_bias cascode mirrors
.subckt wg_bias vdd vss ibias vbp vbpc vbn iref vbcm vcmi

* Input diode, 20 uA into the pin
xmb0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one NMOS bias unit (2/0.5)

* PMOS branch for I1 and iref, 40 uA
xmb1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbp pd1c vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* PMOS unit 4/1 at 10 uA; the core I1 devices are 10 units
xmbpc vbp vbpc pd1c vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* gate taken from the cascode drain, so both mirror sides see the same Vds

* Cascode gate bias, 10 uA in a PMOS diode of one fifth the unit W/L
xmb2 vbpc ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vbpc near vdd - Vth - 2.2 Vov leaves about 1.2 Vov across the mirror device

* Output-stage bias, its own diode so the pin net stays local
xmbn1 bn1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbn1c vbn vbpc bn1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 20 uA in one NMOS unit; the core output sinks are 15 units

* Reference current for the core tail mirror, 40 uA
xmir1 ir1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmir1c iref vbpc ir1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* CM control reference: replica of Mcm at its nominal 20 uA
xmcr1 cr1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcr1c vbcm vbpc cr1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcr vbcm vbcm vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
* same size as Mcm in the core
xcbcm vbcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=1
* vbcm is sampled by CF2 each phase, so it is decoupled

* Amplifier input common mode reference: 20 uA through a replica of Min onto R
xmvr1 vr1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmvr1c vref vbpc vr1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmvr vref vref vsr vsr sky130_fd_pr__nfet_01v8_lvt w=4.8 l=1 ad=1.39 as=1.39 pd=10.18 ps=10.18
* Min's current density and length, bulk on source as in the core
xrvs vsr vss vss sky130_fd_pr__res_generic_nd w=1 l=220
* n-diffusion, about 26 kOhm, for its +0.14%/K and its narrower corner spread.
* S then rises hot and with low resistors, where the tail stack needs headroom,
* and falls cold, where Min needs its Vds (0.44 to 0.50 V over the corners).
xcvr vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=1
* small, so the reference settles within about 100 ns of power-up

* vcmi buffer: symmetric OTA in unity gain, its output node carries the hold capacitor
* Both sides are mirrored twice to the output, so the output current balances
* exactly when vcmi equals vref, and the output sources and sinks alike.
xmvt vt vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail 40 uA, two vbn units
xmva va vref vt vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmvb vb vcmi vt vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmvla va va vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmvlb vb vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
* wide and short, so the loads leave the pair its Vds at ss_cold and their gate pole stays high
xmvo vcmi va vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmvm vm vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmvmd vm vm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmvs vcmi vm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* signs: vcmi up -> vb side up, va side down -> source down, sink up -> vcmi down
xcvc vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1
* about 1.8 pF takes the top-plate precharge kicks

* Decoupling of the bias lines
xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=1
xcbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=1

* Estimated wire loads
cw_bn vbn vss 20f
cw_bp vbp vss 20f
cw_bc vbpc vss 20f
cw_ir iref vss 10f
.ends wg_bias
