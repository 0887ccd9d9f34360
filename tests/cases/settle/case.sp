settle measurement case: writes wave.txt and schedule.txt beside this deck
* Run in this folder with: ngspice -b case.sp
* Channel 1 steps to 0.503 V and holds 0.5 V, channel 2 to -0.495 V and holds
* -0.5 V, channel 1 holds 0.512 V after a same-sign sample, and its gain pairs
* read 2.0 and then 2.01. Channel 1 falls from 0.5 V to -0.5 V peaking at -0.52 V, and
* channel 2 rises from -0.5 V to 0.5 V peaking at 0.51 V, overshoots of 2% and 1%.
vod vod 0 pwl(0 0 40n 0 50n -0.4 60n 0 70n 0.4 80n 0 90n 0 100n 0.503 110n -0.495
+ 120n 0 130n 0.5 140n 0.5 150n -0.52 160n -0.5 170n -0.5 180n 0 190n 0.5 200n 0
+ 210n -0.5 220n -0.5 230n 0.51 240n 0.5 250n 0.5 260n 0 280n 0 290n -0.5 300n 0.512
+ 310n 0 330n 0 340n -0.402 350n 0 360n 0.402 370n 0 400n 0)
rvod vod 0 1k
vcm vocm 0 0.9
rvcm vocm 0 1k
.tran 10n 400n 0 10n
.control
run
set wr_singlescale
set wr_vecnames
let vod = v(vod)
let vocm = v(vocm)
wrdata wave.txt vod vocm
echo "settle 1 1E-07 1.9E-07" > schedule.txt
echo "settle 2 1.1E-07 2.9E-07" >> schedule.txt
echo "memory 1 1.9E-07 3E-07" >> schedule.txt
echo "pair 5E-08 1 0.2 0" >> schedule.txt
echo "pair 7E-08 1 -0.2 0" >> schedule.txt
echo "pair 3.4E-07 1 0.2 0" >> schedule.txt
echo "pair 3.6E-07 1 -0.2 0" >> schedule.txt
echo "step 1 1.3E-07 1.4E-07 1.7E-07" >> schedule.txt
echo "step 2 2.1E-07 2.2E-07 2.5E-07" >> schedule.txt
.endc
.end
