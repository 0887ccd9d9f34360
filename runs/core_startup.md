# Start-up of the output common mode and vcmi

The output common mode is held by the switched-capacitor CMFB, whose control node vctl sits on the hold capacitor, and the amplifier input common mode vcmi comes from the buffer in wg_bias. This record gives the time after the supply ramp at which both stay within 5 mV of their settled levels, so that the calibration logic can wait a counted number of periods before its first trial.

## Run

benches/blocks/core_startup.sp holds wg_bias, wg_clkgen, both wg_sampler channels and wg_core with 500 fF per output, code 16 from kit tie cells and a zero input. The supply and the references ramp from zero in 200 ns, and the phases run at 50 MHz from t = 0. The deck reads vocm and vcmi 100 ps before each of 180 phase edges from 210 ns, takes the settled level as the mean of the last 20 reads, and reports the first read after the last one that is more than 5 mV away, counted from the end of the ramp (resolution 10 ns).

`signoff sim signoff/wendel_gain.toml core_startup --corner CORNER --out build/core_startup_CORNER`, schematic, ngspice-45 on one thread, netlists as in runs/core_stab.md.

## Results

| Figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| vocm within 5 mV, ns after the ramp | 200 | 240 | 420 | 140 |
| vcmi within 5 mV, ns after the ramp | 50 | 80 | 110 | 30 |
| Highest vocm read at a phase end, V | 1.071 | 1.470 | 1.529 | 0.927 |
| Settled vocm, V | 0.899 | 0.905 | 0.899 | 0.891 |
| Settled vcmi, V | 1.158 | 1.199 | 1.205 | 1.102 |

The first core took about 1.2 us at ss_cold with the same bench, because the CMFB switches (regular devices) barely conducted at 0.9 to 1 V with a 1.62 V supply at -40 C, and the refresh moved vctl by well under a millivolt a phase. With lvt switches it takes 490 ns. A part of the hold capacitor returned to vdd then brings vctl up with the supply, which gives the 420 ns above.

At ss and ss_cold the output common mode still reaches the rail once, about 80 ns after the ramp. The waveform at ss_cold shows the cause: while vcmi is below about 1 V the follower and the tail are off and the output falls to zero, and when vcmi arrives vctl (0.42 to 0.6 V) is still below its level (0.69 V), so the tail runs at full current and the output goes high before the refresh brings it back. The overshoot is not yet removed.

## Not run

The start-up was not run with mismatch, with the comparator and logic in place, or at supplies between the corners' own.
