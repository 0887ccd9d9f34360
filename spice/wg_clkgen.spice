* Clock generator
.subckt wg_clkgen vdd vss ph1 ph2 cmp_en p1 p1e p2 p2e clkc

* Phase 1 input and fast copy
xin1 ph1 fast1_b vdd vss wg_clkgen_inv wn=1 wp=2
xfast1 fast1_b fast1 vdd vss wg_clkgen_inv wn=1 wp=2

* Delay line setting the early-phase lead
xdel1a fast1 del1a vdd vss wg_clkgen_inv wn=0.5 wp=1 l=0.25
xdel1b del1a del1b vdd vss wg_clkgen_inv wn=0.5 wp=1 l=0.25
xdel1c del1b del1c vdd vss wg_clkgen_inv wn=0.5 wp=1 l=0.25
xdel1d del1c late1 vdd vss wg_clkgen_inv wn=1 wp=2 l=0.25

* Phase 1 output, about 250 fF of gates and wire
xbuf1a late1 p1_b vdd vss wg_clkgen_inv wn=2 wp=4
xbuf1b p1_b p1 vdd vss wg_clkgen_inv wn=8 wp=16

* Early phase 1, rising with p1 and falling with the fast copy
xnand1e fast1 late1 p1e_b vdd vss wg_clkgen_nand2 wn=2 wp=2
xbuf1e p1e_b p1e vdd vss wg_clkgen_inv wn=3 wp=6

* Phase 2 input and fast copy
xin2 ph2 fast2_b vdd vss wg_clkgen_inv wn=1 wp=2
xfast2 fast2_b fast2 vdd vss wg_clkgen_inv wn=1 wp=2

* Delay line
xdel2a fast2 del2a vdd vss wg_clkgen_inv wn=0.5 wp=1 l=0.25
xdel2b del2a del2b vdd vss wg_clkgen_inv wn=0.5 wp=1 l=0.25
xdel2c del2b del2c vdd vss wg_clkgen_inv wn=0.5 wp=1 l=0.25
xdel2d del2c late2 vdd vss wg_clkgen_inv wn=1 wp=2 l=0.25

* Phase 2 output
xbuf2a late2 p2_b vdd vss wg_clkgen_inv wn=2 wp=4
xbuf2b p2_b p2 vdd vss wg_clkgen_inv wn=8 wp=16

* Early phase 2
xnand2e fast2 late2 p2e_b vdd vss wg_clkgen_nand2 wn=2 wp=2
xbuf2e p2e_b p2e vdd vss wg_clkgen_inv wn=3 wp=6

* Comparator clock
* The latch fires during ph1, once the far plates have settled on the compare
* level, and is cleared by the next ph2, by which time the SR latch in the
* comparator holds the decision. The ph1 copy is a NAND with one input tied
* high, so fast1_b keeps the load of the NAND input it always carried.
xcopy1 fast1_b vdd cph1 vdd vss wg_clkgen_nand2 wn=1 wp=1
xcdel1 cph1 cdel1 vdd vss wg_clkgen_inv wn=0.5 wp=1 l=1
xcdel2 cdel1 cdel2 vdd vss wg_clkgen_inv wn=0.5 wp=1 l=1
xcdel3 cdel2 cdel3 vdd vss wg_clkgen_inv wn=0.5 wp=1 l=1
xcdel4 cdel3 cdel4 vdd vss wg_clkgen_inv wn=0.5 wp=1 l=1
xcdel5 cdel4 cdel5 vdd vss wg_clkgen_inv wn=0.5 wp=1 l=1
xcdel6 cdel5 cfire vdd vss wg_clkgen_inv wn=0.5 wp=1 l=1
xset cph1 cfire set_b vdd vss wg_clkgen_nand2 wn=1 wp=1
xhold set_b hold_b hold vdd vss wg_clkgen_nand2 wn=1 wp=1
xclear fast2_b hold hold_b vdd vss wg_clkgen_nand2 wn=1 wp=1
xgate hold cmp_en clkc_b vdd vss wg_clkgen_nand2 wn=2 wp=2
xbufc clkc_b clkc vdd vss wg_clkgen_inv wn=3 wp=6

* Match the loads of the two phase paths
* The pair of NAND inputs on fast2_b and late2 is the load that the clock
* latch once took from phase 2, and fast1_b and late1 carry the same, so the
* phases keep their timing and stay matched between the channels.
xdummyset2 fast2_b late2 dummy_set2 vdd vss wg_clkgen_nand2 wn=1 wp=1
xdummyset fast1_b late1 dummy_set vdd vss wg_clkgen_nand2 wn=1 wp=1

* Load p1e and p2 as the comparator loads p2e and p1
* The comparator takes p2e for its sampling switches and p1 for its level
* switches, which would otherwise skew p2e against p1e by about 8 ps at tt.
xdummyp1ea p1e dummy_p1ea vdd vss wg_clkgen_inv wn=1 wp=2
xdummyp1eb p1e vdd dummy_p1eb vdd vss wg_clkgen_nand2 wn=2 wp=2
xdummyp1ec p1e dummy_p1ec vdd vss wg_clkgen_inv wn=1 wp=4
xdummyp2a p2 vdd dummy_p2a vdd vss wg_clkgen_nand2 wn=3 wp=2
xdummyp2b p2 vdd dummy_p2b vdd vss wg_clkgen_nand2 wn=3 wp=2
xdummyp2c p2 dummy_p2c vdd vss wg_clkgen_inv wn=0.5 wp=1 l=1

* Estimated wire loads
cw1 p1 vss 5f
cw2 p2 vss 5f
cw3 p1e vss 3f
cw4 p2e vss 3f
cw5 clkc vss 3f
.ends wg_clkgen

.subckt wg_clkgen_inv in out vdd vss wn=1 wp=2 l=0.15
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends wg_clkgen_inv

.subckt wg_clkgen_nand2 a b out vdd vss wn=2 wp=2
xna out a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends wg_clkgen_nand2
