# Settle bench with 100 MHz phases

ngspice through `signoff sim`, runs under build/records/settle_100mhz made by `make` (see mk/records.mk). Each section is one bench at one corner, as signoff printed it, followed by every figure that its post scripts printed. Every block is simulated as its schematic except wg_core, which is extracted from its layout wherever a bench holds it.

## settle at ff

```
settle ff fphase=100000000.0: tp_meas=1e-08, vin=-0.2..0.2, vprev=0, done_at=7.0552e-07, done_ns=705.52, pol_at=6.4545e-07, a4=1.9797, a3=1.9799, a2=1.9799, a1=1.9799, a0=1.9799, t4=1.9799, t3=1.98, t2=1.98, t1=1.9799, t0=1.98, last_dec=1.98, b4=1.98, b3=1.98, b2=1.98, b1=1.9799, b0=1.98, code_a=31, code_b=31, cal_code=31, isup=-0.0020093, vsup=1.98, power_mw=3.9783, err_mv=78.048, memory_mv=16.639 and 8 more
row settling, missed on the schematic: 78.0477 mV (at most 8) at ff fphase=100000000.0
row settling_100mhz, missed on the schematic: 78.0477 mV (at most 8) at ff fphase=100000000.0
row gain_drift_settle, met on the schematic: 0.0352223 % (at most 0.2) at ff fphase=100000000.0
row memory, missed on the schematic: 16.6394 mV (at most 10) at ff fphase=100000000.0
row overshoot, missed on the schematic: 24.9396 % (at most 2) at ff fphase=100000000.0
row gain_100mhz, met on the schematic: 1.9985 V/V (at least 1.97, at most 2.03) at ff fphase=100000000.0; 2 values from 1.9985 to 1.9992
row power_100mhz, met on the schematic: 3.978345 mW (at most 8) at ff fphase=100000000.0
row settling_100mhz_corners, missed on the schematic: 78.0477 mV (at most 8) at ff fphase=100000000.0
row gain_100mhz_corners, met on the schematic: 1.9985 V/V (at least 1.97, at most 2.03) at ff fphase=100000000.0; 2 values from 1.9985 to 1.9992
```

## settle at ss

```
settle ss fphase=100000000.0: tp_meas=1e-08, vin=-0.2..0.2, vprev=0, done_at=7.0571e-07, done_ns=705.71, pol_at=6.4558e-07, a4=1.6196, a3=1.6199, a2=1.6199, a1=1.62, a0=1.62, t4=1.6196, t3=1.6198, t2=1.6199, t1=1.6196, t0=1.6195, last_dec=1.62, b4=1.6197, b3=1.6199, b2=1.6199, b1=1.62, b0=1.62, code_a=31, code_b=31, cal_code=31, isup=-0.0017688, vsup=1.62, power_mw=2.8654, err_mv=120.43, memory_mv=15.898 and 8 more
row settling, missed on the schematic: 120.429 mV (at most 8) at ss fphase=100000000.0
row settling_100mhz, missed on the schematic: 120.429 mV (at most 8) at ss fphase=100000000.0
row gain_drift_settle, met on the schematic: 0.000471605 % (at most 0.2) at ss fphase=100000000.0
row memory, missed on the schematic: 15.8984 mV (at most 10) at ss fphase=100000000.0
row overshoot, missed on the schematic: 13.0555 % (at most 2) at ss fphase=100000000.0
row gain_100mhz, missed on the schematic: 2.14096 V/V (at least 1.97, at most 2.03) at ss fphase=100000000.0; 2 values from 2.141 to 2.141, 2 outside
row power_100mhz, met on the schematic: 2.865427 mW (at most 8) at ss fphase=100000000.0
row settling_100mhz_corners, missed on the schematic: 120.429 mV (at most 8) at ss fphase=100000000.0
row gain_100mhz_corners, missed on the schematic: 2.14096 V/V (at least 1.97, at most 2.03) at ss fphase=100000000.0; 2 values from 2.141 to 2.141, 2 outside
```

## settle at ss_cold

```
settle ss_cold fphase=100000000.0: tp_meas=1e-08, vin=-0.2..0.2, vprev=0, done_at=7.058e-07, done_ns=705.8, pol_at=6.4561e-07, a4=-5.844e-05, a3=-2.2334e-05, a2=1.6199, a1=1.62, a0=1.62, t4=-7.6014e-05, t3=1.6198, t2=-8.3343e-06, t1=1.6196, t0=1.6191, last_dec=1.62, b4=-2.3551e-05, b3=1.62, b2=-9.5544e-06, b1=4.3903e-06, b0=1.62, code_a=7, code_b=11, cal_code=9, isup=-0.0017458, vsup=1.62, power_mw=2.8282, err_mv=16.169, memory_mv=16.907 and 8 more
row settling, missed on the schematic: 16.1689 mV (at most 8) at ss_cold fphase=100000000.0
row settling_100mhz, missed on the schematic: 16.1689 mV (at most 8) at ss_cold fphase=100000000.0
row gain_drift_settle, met on the schematic: 0.0436687 % (at most 0.2) at ss_cold fphase=100000000.0
row memory, missed on the schematic: 16.9066 mV (at most 10) at ss_cold fphase=100000000.0
row overshoot, met on the schematic: 0 % (at most 2) at ss_cold fphase=100000000.0
row gain_100mhz, met on the schematic: 1.98043 V/V (at least 1.97, at most 2.03) at ss_cold fphase=100000000.0; 2 values from 1.9804 to 1.9813
row power_100mhz, met on the schematic: 2.828201 mW (at most 8) at ss_cold fphase=100000000.0
row settling_100mhz_corners, missed on the schematic: 16.1689 mV (at most 8) at ss_cold fphase=100000000.0
row gain_100mhz_corners, met on the schematic: 1.98043 V/V (at least 1.97, at most 2.03) at ss_cold fphase=100000000.0; 2 values from 1.9804 to 1.9813
```

3 of 3 runs printed their figures.
