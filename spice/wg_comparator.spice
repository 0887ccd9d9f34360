* Calibration comparator
.subckt wg_comparator vdd vss resp resn cmp_p cmp_n p1 p2e clkc pol en dec

* Front-end capacitors, top plate (c0) on the latch side
xcp1 in_p far_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcp2 in_p far_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcn1 in_n far_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcn2 in_n far_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* Hold the latch side at cmp_p during ph2 and outside calibration
* The release on the fall of p2e, ahead of p2, is the sampling instant of the
* residue. cmp_p (1.1 V) rather than vcm is the hold level, which leaves the
* preamplifier's tail source its headroom at ss, -40 C and 1.62 V.
xrnp in_p reset_on cmp_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpp in_p reset_off cmp_p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrnn in_n reset_on cmp_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpn in_n reset_off cmp_p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The residue still slews during most of ph2, and through the hold switches
* alone its motion reached in_p - in_n as several mV, which the preamplifier
* carried into its stored offset. The short holds the difference near zero.
* Its n-well is tied to cmp_p, not vdd. With the body at vdd it barely
* conducted at ss, -40 C and 1.62 V, and in_p - in_n was still about 1 mV at
* the release after a late-slewing residue with 100 MHz phases. Wider, or as
* an lvt device at L = 0.35 um, its release charge moved both thresholds
* instead, because that charge splits between in_p and in_n by the residue
* switches' Ron at 0.7 and 1.1 V. In ph1 in_p and in_n sit near cmp_p, so
* the junctions to that well stay far from a diode drop.
xrsh in_p reset_off in_n cmp_p sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Far plates to the residue during p2e
* Two switches a side, because the hold switches' release charge reaches the
* far plates, and the Ron it flows through differs between 0.7 V and 1.1 V.
* The second switch cuts the resulting inward shift of both thresholds at ss,
* -40 C and 1.62 V by about a third, to 0.33 mV.
xsp1 resp far_p residue_on residue_off vdd vss wg_comparator_tgate
xsp2 resp far_p residue_on residue_off vdd vss wg_comparator_tgate
xsn1 resn far_n residue_on residue_off vdd vss wg_comparator_tgate
xsn2 resn far_n residue_on residue_off vdd vss wg_comparator_tgate

* Far plates to the compare level during p1, polarity 0
xl0p cmp_n far_p level0_on level0_off vdd vss wg_comparator_tgate
xl0n cmp_p far_n level0_on level0_off vdd vss wg_comparator_tgate

* Far plates to the compare level during p1, polarity 1
xl1p cmp_p far_p level1_on level1_off vdd vss wg_comparator_tgate
xl1n cmp_n far_n level1_on level1_off vdd vss wg_comparator_tgate

* Drive the hold switches
* Both gates are at most two stages from p2e, so both hold devices are off at
* least two stages before the residue switches start to open.
xp2einv p2e p2e_b vdd vss wg_comparator_inv wn=1 wp=2
xeninv en en_b vdd vss wg_comparator_inv wn=1 wp=2
xrstdec p2e_b en reset_on vdd vss wg_comparator_nand2
xrstoff p2e en_b reset_off vdd vss wg_comparator_nor2

* Decode the residue connection
* The residue switches open on p2e rather than p2, so the far plates leave the
* residue before the other channel drives it. Opened on p2, they followed the
* other channel by up to 0.8 V, which the level switches could not remove to
* 0.1 mV before the latch fired at ss, -40 C and 1.62 V.
xresdec p2e en residue_b vdd vss wg_comparator_nand2
xresd1 residue_b residue_d1 vdd vss wg_comparator_inv wn=1 wp=2
xresd2 residue_d1 residue_d2 vdd vss wg_comparator_inv wn=1 wp=2
xreson residue_d2 residue_on vdd vss wg_comparator_inv wn=1 wp=2
xresoff residue_on residue_off vdd vss wg_comparator_inv wn=2 wp=4

* Decode the compare level
xpolinv pol pol_b vdd vss wg_comparator_inv wn=1 wp=2
xl0dec p1 en pol_b level0_b vdd vss wg_comparator_nand3
xl0on level0_b level0_on vdd vss wg_comparator_inv wn=1 wp=2
xl0pre level0_b level0_pre vdd vss wg_comparator_inv wn=1 wp=2
xl0off level0_pre level0_off vdd vss wg_comparator_inv wn=2 wp=4
xl1dec p1 en pol level1_b vdd vss wg_comparator_nand3
xl1on level1_b level1_on vdd vss wg_comparator_inv wn=1 wp=2
xl1pre level1_b level1_pre vdd vss wg_comparator_inv wn=1 wp=2
xl1off level1_pre level1_off vdd vss wg_comparator_inv wn=2 wp=4

* Preamplifier bias, about 10 uA
* It stays on outside calibration, because gated with en it took about 50 ns
* to settle, and the first decision after en rises was wrong at ss. The tail
* is gated instead. The series device is kept on for the same mirror ratio.
xpbiasres vdd bias_r vss sky130_fd_pr__res_high_po w=0.35 l=120
xpbiasswitch bias_r vdd bias_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbiasdiode bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Preamplifier
* Its offset is stored on the coupling capacitors below, so the pair is sized
* for gain and a light load on the front end rather than for matching. The
* far plates' switching at the start of ph1 drives the pair to its limit
* (over 100 mV between in_p and in_n at ff), and the short loads bring the
* outputs back before clkc. The loads (about 9 kohm at 60 uA a side) also set
* how far the stored offset lags a residue that slews until about 2 ns before
* p2e falls. At 25 kohm that lag alone made the decisions of calibration at ss
* wrong by up to 8 mV at the residue.
* Tail gate, so the bias is already settled when en rises
xptailswitch tail_source en vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpin1a pre_n in_p pre_tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpin1b pre_n in_p pre_tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpin2a pre_p in_n pre_tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpin2b pre_p in_n pre_tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpload1 vdd pre_n vss sky130_fd_pr__res_high_po w=1 l=29
xpload2 vdd pre_p vss sky130_fd_pr__res_high_po w=1 l=29
xptail1 pre_tail bias_n tail_source vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptail2 pre_tail bias_n tail_source vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptail3 pre_tail bias_n tail_source vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptail4 pre_tail bias_n tail_source vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptail5 pre_tail bias_n tail_source vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptail6 pre_tail bias_n tail_source vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptail7 pre_tail bias_n tail_source vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptail8 pre_tail bias_n tail_source vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptail9 pre_tail bias_n tail_source vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptail10 pre_tail bias_n tail_source vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptail11 pre_tail bias_n tail_source vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptail12 pre_tail bias_n tail_source vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Output offset storage
* While the front end is held in ph2 the preamplifier's inputs are equal, and
* the latch side of these capacitors is held at vdd, so they store the
* preamplifier's amplified offset. The latch then sees only the change of the
* preamplifier's outputs since the end of ph2. The hold opens one stage after
* the front end's hold and one stage before the residue switches. Held at
* cmp_p instead, the latch made wrong decisions at ss, -40 C and 1.62 V.
* At 0.5 um the hold devices left the stored offset behind a residue that
* slews late in a 100 MHz ph2, and two of those decisions were wrong at ss.
* 3.5 um (about 25 fF) keeps the preamplifier outputs fast at ss, -40 C
xccp lat_p pre_p sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xccn lat_n pre_n sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xlatinv reset_on lat_hold_b vdd vss wg_comparator_inv wn=1 wp=2
xlathp lat_p lat_hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlathn lat_n lat_hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Short the preamplifier outputs while the far plates settle in ph1
* The short starts only once the offset is stored, and ends well before clkc,
* so the outputs have several time constants to return to the stored offset.
xeqdel1 p1 eq_del1 vdd vss wg_comparator_inv wn=0.5 wp=1 l=0.5
xeqdel2 eq_del1 eq_del2 vdd vss wg_comparator_inv wn=0.5 wp=1 l=0.5
xeqdel3 eq_del2 eq_wait vdd vss wg_comparator_inv wn=1 wp=2
xeqdec lat_hold_b eq_wait eq_b vdd vss wg_comparator_nand2
xeq pre_p eq_b pre_n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* StrongARM latch
* The cross-coupled NMOS pair is lvt for regeneration at ss, -40 C and 1.62 V.
* Its mismatch is the largest part of the offset left after the storage,
* because the input pair works at a large overdrive. 10 mV on one device
* moved the threshold at the residue by 1.4 mV at 2/0.15 um and by 1.85 mV at
* 6/0.3 um, which still halves its part through the area. A longer pair
* (3/0.6 um) did worse over mismatch. The third input finger a side raises
* the input pair's gm against it.
xtail tail clkc vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin1a drain_p lat_p tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin1b drain_p lat_p tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin1c drain_p lat_p tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin2a drain_n lat_n tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin2b drain_n lat_n tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin2c drain_n lat_n tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcrossnp out_p out_n drain_p vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcrossnn out_n out_p drain_n vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcrosspp out_p out_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcrosspn out_n out_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Precharge while clkc is low
xpreop out_p clkc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpreon out_n clkc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpredp drain_p clkc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpredn drain_n clkc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output latch, set when in_n ends above in_p
* The latch side moves by the compare level minus the residue, so in_n above
* in_p means vod above the reference, which is dec = 1.
xsetinv out_n set vdd vss wg_comparator_inv wn=1 wp=2
xclrinv out_p clear vdd vss wg_comparator_inv wn=1 wp=2
xnorq clear hold_b hold vdd vss wg_comparator_nor2
xnorqb set hold hold_b vdd vss wg_comparator_nor2
xout hold_b dec vdd vss wg_comparator_inv wn=1 wp=2

* Estimated wire loads
cw1 in_p vss 1f
cw2 in_n vss 1f
cw3 far_p vss 2f
cw4 far_n vss 2f
cw5 pre_p vss 1f
cw6 pre_n vss 1f
cw7 lat_p vss 1f
cw8 lat_n vss 1f
.ends wg_comparator

* Front-end switch, equal Ron at 0.7 V and 1.1 V at tt
* Unequal Ron at the two compare levels would settle the far plates at
* different rates in ph1. At 2/4 um the mismatch was visible, at 2/11 um it
* is not.
.subckt wg_comparator_tgate a b on off vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1 a off b vdd sky130_fd_pr__pfet_01v8_lvt w=5.5 l=0.35 ad=1.6 as=1.6 pd=12.16 ps=12.16
xp2 a off b vdd sky130_fd_pr__pfet_01v8_lvt w=5.5 l=0.35 ad=1.6 as=1.6 pd=12.16 ps=12.16
.ends wg_comparator_tgate

.subckt wg_comparator_inv in out vdd vss wn=1 wp=2 l=0.15
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends wg_comparator_inv

.subckt wg_comparator_nand2 a b out vdd vss
xna out a mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends wg_comparator_nand2

.subckt wg_comparator_nand3 a b c out vdd vss
xna out a mid1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc out c vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends wg_comparator_nand3

.subckt wg_comparator_nor2 a b out vdd vss
xna out a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb out b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb out b mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends wg_comparator_nor2
