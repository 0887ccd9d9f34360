# Core loop stability at four corners

The stab bench opens the local loop at the second-stage gates and the common-mode loop at the actuator gate, with voltage and current injection, so the bias stays the closed-loop one. The core here has the cascoded tail, Min at 12/1, the 40/2 I1 devices, RD and RF in 2 um wide units (7 and 9 a side), the lvt CMFB switches and the hold capacitor split between vss and vdd. wg_bias has the vcmi buffer.

## Run

`signoff sim signoff/wendel_gain.toml stab --corner CORNER --out build/core_stab_CORNER` for tt, ss, ss_cold and ff, schematic, ngspice-45 on one thread. The netlists were spice/wg_core.spice (sha256 efc3b48f8cf3...) and spice/wg_bias.spice (f0823bc73232...). The bench was benches/stab.sp with its CM control node initialised at 0.66 V (d7139c85ab56...).

## Results

| Figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| pm_local_deg (at least 45) | 72.6 | 79.5 | 84.7 | 66.7 |
| Local loop crossover, MHz | 201 | 181 | 265 | 242 |
| Local loop gain at 1 kHz, dB | 48.8 | 46.2 | 46.5 | 50.1 |
| pm_cm_deg (at least 45) | 102.4 | 92.1 | 85.3 | 119.5 |
| CM loop crossover, MHz | 27.0 | 26.0 | 33.2 | 24.5 |
| cm_dc_gain (negative is negative feedback) | -12.6 | -13.7 | -15.9 | -10.6 |
| cm_fast_mag (at most 2.5) | 1.72 | 1.92 | 2.24 | 1.39 |
| vocm_step_mv for a +20 mV vcm step | 19.98 | 19.80 | 17.29 | 19.95 |

The closed-loop time constant, taken as 1/(2 pi) over the local crossover, is 0.79 ns at tt, 0.88 ns at ss, 0.60 ns at ss_cold and 0.66 ns at ff. The first-cut core (Min 8/0.5) crossed at 265 MHz at tt (0.60 ns). The longer Min costs about a quarter of that bandwidth.

At ss_cold the vcm step reads 17.3 mV because the output common mode is still settling from its initial condition when the step comes at 0.4 us. The step is judged only at tt.

## Not run

The stability figures were not taken over mismatch samples.
