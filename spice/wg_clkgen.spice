* Clock generator
.subckt wg_clkgen vdd vss ph1 ph2 cmp_en p1 p1e p2 p2e clkc

* Phase 1 input and fast copy
xin1 ph1 fast1_b vdd vss wg_clkgen_inv wn=1 wp=2
xfast1 fast1_b fast1 vdd vss wg_clkgen_inv wn=1 wp=2

* Delay the fall of phase 1
xdel1 fast1 late1_b vdd vss wg_clkgen_inv wn=1 wp=2
xlate1 late1_b late1 vdd vss wg_clkgen_inv wn=0.5 wp=1

* Phase 1 output, rising with the fast copy and falling with the delayed one
* The rise is four stages from the pin, so the amplify switches close early in
* the phase. The fall is two stages later, after the early phase.
xor1 fast1_b late1_b p1_raw vdd vss wg_clkgen_nand2 wn=2 wp=4
xbuf1a p1_raw p1_b vdd vss wg_clkgen_inv wn=3 wp=6
xbuf1b p1_b p1 vdd vss wg_clkgen_inv wn=10 wp=20

* Early phase 1, rising with the delayed copy and falling with the fast one
xnand1e fast1 late1 p1e_b vdd vss wg_clkgen_nand2 wn=2 wp=2
xbuf1e p1e_b p1e vdd vss wg_clkgen_inv wn=3 wp=6

* Phase 2 input and fast copy
xin2 ph2 fast2_b vdd vss wg_clkgen_inv wn=1 wp=2
xfast2 fast2_b fast2 vdd vss wg_clkgen_inv wn=1 wp=2

* Delay the fall of phase 2
xdel2 fast2 late2_b vdd vss wg_clkgen_inv wn=1 wp=2
xlate2 late2_b late2 vdd vss wg_clkgen_inv wn=0.5 wp=1

* Phase 2 output
xor2 fast2_b late2_b p2_raw vdd vss wg_clkgen_nand2 wn=2 wp=4
xbuf2a p2_raw p2_b vdd vss wg_clkgen_inv wn=3 wp=6
xbuf2b p2_b p2 vdd vss wg_clkgen_inv wn=10 wp=20

* Early phase 2
xnand2e fast2 late2 p2e_b vdd vss wg_clkgen_nand2 wn=2 wp=2
xbuf2e p2e_b p2e vdd vss wg_clkgen_inv wn=3 wp=6

* Comparator clock
* The latch fires during ph1, once the far plates have settled on the compare
* level, and is cleared by the next ph2, by which time the SR latch in the
* comparator holds the decision. The ph1 copy is a NAND with one input tied
* high, so fast1_b keeps the load of the NAND input it always carried.
* The line fires clkc about 2.1 ns after ph1 rises at ss, which leaves three
* resolve times before the next ph2 with 100 MHz phases. The preamplifier's
* short in the comparator ends about 1.2 ns before that.
xcopy1 fast1_b vdd cph1 vdd vss wg_clkgen_nand2 wn=1 wp=1
xcdel1 cph1 cdel1 vdd vss wg_clkgen_inv wn=0.5 wp=1 l=1
xcdel2 cdel1 cdel2 vdd vss wg_clkgen_inv wn=0.5 wp=1 l=1
xcdel3 cdel2 cdel3 vdd vss wg_clkgen_inv wn=0.5 wp=1 l=0.5
xcdel4 cdel3 cfire vdd vss wg_clkgen_inv wn=0.5 wp=1 l=0.5
xset cph1 cfire set_b vdd vss wg_clkgen_nand2 wn=1 wp=1
xhold set_b hold_b hold vdd vss wg_clkgen_nand2 wn=1 wp=1
xclear fast2_b hold hold_b vdd vss wg_clkgen_nand2 wn=1 wp=1
xgate hold cmp_en clkc_b vdd vss wg_clkgen_nand2 wn=2 wp=2
xbufc clkc_b clkc vdd vss wg_clkgen_inv wn=3 wp=6

* Match the loads of the two phase paths
* fast1_b carries the comparator clock's copy and fast2_b its clear, so each
* also takes a NAND input matching the other's, and the phases stay matched
* between the channels.
xdummyset2 fast2_b vdd dummy_set2 vdd vss wg_clkgen_nand2 wn=1 wp=1
xdummyset fast1_b vdd dummy_set vdd vss wg_clkgen_nand2 wn=1 wp=1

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
