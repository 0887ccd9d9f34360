* wendel-gain whole-circuit bench: supply, references, reset, start and the IP
* Decks that include this define tp, tnov and their own phase and input sources.

.param tramp=200n treset=300n tstart=320n tedge=100p

* Supply ramp from zero; the references follow it
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0
ib vdd ibias 20u
vcm vcms 0 pwl(0 0 {tramp} 0.9)
rcm vcms vcm 100
vcalp calps 0 pwl(0 0 {tramp} 1.0)
rcalp calps cal_p 200
vcaln calns 0 pwl(0 0 {tramp} 0.8)
rcaln calns cal_n 200
vcmpp cmpps 0 pwl(0 0 {tramp} 1.1)
rcmpp cmpps cmp_p 200
vcmpn cmpns 0 pwl(0 0 {tramp} 0.7)
rcmpn cmpns cmp_n 200

* Reset during the ramp, start right after reset
* The logic waits for the bias on its own, as it must when a user raises start early.
vrst rsts 0 pwl(0 0 {tramp} {vdd} {treset} {vdd} {treset+tedge} 0)
rrst rsts reset 50
vstart starts 0 pwl(0 0 {tstart} 0 {tstart+tedge} {vdd})
rstart starts start 50

* The IP and its loads
xdut vdd vss inp inn vcm cal_p cal_n cmp_p cmp_n ibias ph1 ph2 start reset outp outn
+ code4 code3 code2 code1 code0 done wendel_gain
cl1 outp vss 500f
cl2 outn vss 500f
cc4 code4 vss 50f
cc3 code3 vss 50f
cc2 code2 vss 50f
cc1 code1 vss 50f
cc0 code0 vss 50f
cdone done vss 50f
