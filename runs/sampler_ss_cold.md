# Sampler linearity at ss_cold

The signal transmission gate described here has since been replaced by a bootstrapped NMOS switch. runs/sampler_tb.md and runs/sampler_channel.md give the figures of the current sampler.

Each wg_sampler channel samples onto four 300 fF MIM units per side with bottom-plate sampling. The signal transmission gate is 200 um of nfet_01v8_lvt (L 0.15 um) and 400 um of pfet_01v8_lvt (L 0.35 um) per side, the only series switch in the signal path. This record gives the sampler's linearity alone at ss, -40 C and 1.62 V, with tt beside it for reference.

## Run

benches/blocks/sampler_tb.sp simulates both channels with wg_clkgen, wg_bias (which supplies vcmi from 20 uA into ibias) and an idle wg_comparator as loads. The amplifier input is an ideal 5 fF per side, the input comes through 200 ohm per side, and the phases come at 50 MHz through 50 ohm. The deck first measures the signal gate's Ron with a DC sweep and the capacitance on topp with an AC probe, then runs 41 periods. You read the sampled value as topp minus topn at the end of each amplify phase, and the last 64 of them form a coherent interleaved record of a 250 mV peak sine at bin 29 (45.3 MHz).

The deck runs at tt as committed. For ss_cold, three lines after the title are changed and the copy is run from benches/blocks:

```
sed -e 's/sky130.lib.spice tt/sky130.lib.spice ss/' -e 's/^.temp 27/.temp -40/' \
    -e 's/^.param vsupply=1.8/.param vsupply=1.62/' sampler_tb.sp > sampler_tb_ss_cold.sp
ngspice -b sampler_tb_ss_cold.sp
```

The netlists were spice/wg_sampler.spice with the top-plate gate of 20 um PMOS and 2 um NMOS per side, spice/wg_clkgen.spice, spice/wg_comparator.spice and spice/wg_bias.spice as they stood in the working tree, on ngspice-45 with one thread.

## Results

| Figure | ss_cold | tt |
|---|---|---|
| Signal gate Ron, min to max over 0.775 to 1.025 V | 31.0 to 62.6 ohm | 8.0 to 16.5 ohm |
| Signal gate Ron swing (limit 37 ohm) | 31.6 ohm | 8.5 ohm |
| Capacitance on topp from both channels, switches off, with 2 fF of wire | 4.68 fF | 4.47 fF |
| Memory of the previous sample, 5 fF amplifier input | 1.06% | 0.99% |
| Attenuation of one sample, Cs/(Cs+Cp+Ctop) | 0.974 | 0.976 |
| Fundamental at topp-topn for 250 mV peak in | 229.8 mV | 231.6 mV |
| THD, harmonics 2 to 9 | -47.1 dB | -61.1 dB |
| Third harmonic | -48.3 dBc | -66.6 dBc |
| Interleaving image at bin 3 | -64.2 dBc | -74.7 dBc |
| vcmi at the operating point, then averaged while running | 1.138 V, 1.098 V | 1.136 V, 1.097 V |
| CPU time of the deck | 86 s | 94 s |

Ron of the signal gate at ss_cold, in ohm:

| Input | 0.775 | 0.800 | 0.825 | 0.850 | 0.875 | 0.900 | 0.925 | 0.950 | 0.975 | 1.000 | 1.025 V |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Ron | 31.0 | 41.1 | 52.6 | 60.9 | 62.2 | 57.8 | 51.3 | 45.1 | 39.8 | 35.5 | 32.0 |

Every sampled DC level (+200 mV and -100 mV on the signal input, and the calibration input in both polarities) comes out with the sign of -vid, as vod = -2 vid needs. Where the previous sample had the same level, vout/(-vid) is 0.983 to 0.986 at ss_cold. The -100 mV level that follows a +200 mV sample reads 0.955, and the memory figure above is taken from it.

## THD misses the sampling network's allocation

The budget in the architecture's Budgets section gives the sampling network -52 dB. At ss_cold the sampler alone reaches -47 dB, although the Ron swing meets its 37 ohm limit. The runs below locate the cause. They are scratch copies of the same deck at ss_cold on an earlier netlist (gate fingers as separate instances, a 50 um PMOS top-plate gate, vcmi from an ideal 1.14 V source through 100 ohm) and are not kept in the project.

| Variant | THD |
|---|---|
| That netlist as it was | -44.4 dB |
| Signal gate replaced by an ideal 50 ohm switch | -75.2 dB |
| Signal gate doubled to 400/800 um (Ron swing 16 ohm) | -44.2 dB |
| Input source of 1 ohm instead of 200 ohm | -45.9 dB |
| Input at 1.56 MHz (bin 1) instead of 45.3 MHz | -67.7 dB |
| PMOS of the signal gate with its n-well on the input side | -52.8 dB |

The distortion rises with frequency and does not fall when the gate is made wider, so it is not Ron's swing alone. The gate's own channel and junction charge changes with the signal, and that current flows through the gate's Ron. Both scale with width, so their product is set by channel length and overdrive, and at 1.62 V an lvt gate at 0.9 V has little overdrive. Tying the PMOS n-well to the input lowers its threshold and removes the bias across its bottom-plate junctions, which reaches -52.8 dB. That run does not include the n-well to substrate capacitance on the input, because the kit has no model for it. A bootstrapped gate is the usual alternative.

## Not run

The sampler was not run at ss (85 C) or ff, with mismatch, or with the amplifier's real input in place of the 5 fF capacitor.
