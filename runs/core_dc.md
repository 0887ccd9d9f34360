# Core DC gain, trim range, input common mode and offset

wg_core sets its gain by 1 + RF/RD only when nothing else conducts at node S and the follower copies the input onto S. This record gives the core's DC gain at code 16 with its bias, the trim range, the gain change for 50 mV of input common mode, the amplifier input capacitance and the output offset over mismatch.

## Run

benches/blocks/core_dc.sp holds wg_bias and wg_core with 500 fF per output. The inputs are ideal sources at vcmi plus a common-mode offset and plus and minus half the differential input. The CMFB is frozen in ph2, and its control node is held at the refresh's DC level vctl = vbcm + vocm - vcm through 1 GOhm, as in the stab bench. The gain is taken from +-200 mV differential at common-mode offsets of -25, 0 and +25 mV, the trim codes are set with `alter`, and the input capacitance comes from an AC run at 1 MHz with differential drive.

`signoff sim signoff/wendel_gain.toml core_dc --corner CORNER --out build/core_core_dc_CORNER`, and with `--samples 20 -j 2` for mismatch, schematic, ngspice-45 on one thread. The netlists were spice/wg_core.spice (sha256 efc3b48f8cf3...) and spice/wg_bias.spice (f0823bc73232...), the bench 1eede35dd8b6....

## Results

| Figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| Gain at code 16 | 2.0838 | 2.0705 | 2.0603 | 2.0902 |
| Gain change for +50 mV of input common mode | -0.10% | -0.27% | -0.59% | -0.11% |
| Gain at code 0 | 2.2578 | 2.2463 | 2.2370 | 2.2613 |
| Gain at code 31 | 1.9588 | 1.9458 | 1.9345 | 1.9657 |
| Step below and above code 16 | 0.45%, 0.45% | 0.45%, 0.45% | 0.46%, 0.46% | 0.44%, 0.44% |
| Input capacitance per side, with 2 fF of wire | 4.75 fF | 5.26 fF | 5.96 fF | 4.66 fF |
| vocm | 0.903 V | 0.910 V | 0.904 V | 0.894 V |
| vcmi | 1.152 V | 1.194 V | 1.201 V | 1.095 V |
| S | 0.516 V | 0.547 V | 0.517 V | 0.462 V |
| D | 1.230 V | 1.023 V | 0.843 V | 1.421 V |

The trim covers -6.1% to +8.4% about code 16 at every corner.

Mismatch, 20 fixed-seed samples:

| Figure | ss | ss_cold |
|---|---|---|
| Output offset at zero input, sigma | 4.66 mV | 4.92 mV |
| Gain at code 16, sigma | 0.0047 | 0.0156 |

## How the core got here

The first-cut core read -0.69% (tt) to -0.92% (ss_cold) for 50 mV of common mode on this bench, with a sigma of output offset of 10.1 mV at ss. The tail I2 (40/2, uncascoded) had 8.2 uS of gds at ss against 1/RD of about 160 uS. A cascode on lvt devices (100/2), whose gate shares vbn, left the tail's Vds at 0.19 to 0.22 V and brought the figure to -0.14% at tt. Most of what remains at ss and ss_cold is the follower. Min keeps gm/(gm + gds) of its input, and at ss_cold its Vds is only about 0.33 V (D at 0.84 V, because the lvt second stage needs about 0.78 V of Vsg), so gds rises with the common mode. Min went from 8/0.5 to 12/1, which cut gds/gm from 1.9% to 1.3% at ss and added 0.7 fF of input capacitance at ss_cold (5.28 fF before).

A lower S (0.34 to 0.39 V) was tried to give Min more Vds and put the tail cascode into triode on the low side of a full-scale input at ff, where the figure read -5.9%. S now sits at 0.46 to 0.55 V.

To find the offset terms, one device group at a time was enlarged in a scratch copy at ss with the same seeds. Min at 16 times its area moved the offset sigma from 7.5 to 7.3 mV and the tail at 8 times from 7.5 to 7.5 mV, while I1 at 8 times moved it to 4.7 mV. RF carries about 0.4 V of DC drop, so its mismatch is an offset too. I1 is now 40/2 and the RD and RF units are 2 um wide (l = 4.2 um), which gave the 4.66 mV above.

## Not met

The gain change for 50 mV of input common mode is 0.27% at ss and 0.59% at ss_cold against 0.2%. The output offset is 14 to 15 mV at 3 sigma on this bench against 6 mV. Meeting 6 mV would take I1 and RF several times larger again and Min far larger, which its Cgd on the amplifier input does not allow.
