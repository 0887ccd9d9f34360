# Settle bench with 100 MHz phases

ngspice through `signoff sim`, runs under build/records/settle_100mhz made by `make` (see mk/records.mk). Each section is one bench at one corner, as signoff printed it, followed by every figure that its post scripts printed. Every block is simulated as its schematic except wg_core, which is extracted from its layout wherever a bench holds it.

## settle at ff

```
settle ff fphase=100000000.0: tp_meas=1e-08, vin=-0.2..0.2, vprev=0, done_at=7.0552e-07, done_ns=705.52, pol_at=6.4545e-07, a4=1.9797, a3=1.9799, a2=1.9799, a1=1.9799, a0=1.9799, t4=1.9799, t3=1.98, t2=1.98, t1=1.9799, t0=1.98, last_dec=1.98, b4=1.9801, b3=1.98, b2=1.98, b1=1.9799, b0=1.98, code_a=31, code_b=31, cal_code=31, isup=-0.0020014, vsup=1.98, power_mw=3.9628, err_mv=78.393, memory_mv=16.625 and 8 more
row settling, missed on the schematic: 78.393 mV (at most 8) at ff fphase=100000000.0
row settling_100mhz, missed on the schematic: 78.393 mV (at most 8) at ff fphase=100000000.0
row gain_drift_settle, met on the schematic: 0.0343274 % (at most 0.2) at ff fphase=100000000.0
row memory, missed on the schematic: 16.6247 mV (at most 10) at ff fphase=100000000.0
row overshoot, missed on the schematic: 25.0223 % (at most 2) at ff fphase=100000000.0
row gain_100mhz, met on the schematic: 1.99828 V/V (at least 1.97, at most 2.03) at ff fphase=100000000.0; 2 values from 1.9983 to 1.999
row power_100mhz, met on the schematic: 3.962758 mW (at most 8) at ff fphase=100000000.0
row settling_100mhz_corners, missed on the schematic: 78.393 mV (at most 8) at ff fphase=100000000.0
row gain_100mhz_corners, met on the schematic: 1.99828 V/V (at least 1.97, at most 2.03) at ff fphase=100000000.0; 2 values from 1.9983 to 1.999
```

## settle at ss

```
settle ss fphase=100000000.0: tp_meas=1e-08, vin=-0.2..0.2, vprev=0, done_at=7.0571e-07, done_ns=705.71, pol_at=6.4558e-07, a4=1.6196, a3=1.6199, a2=1.6199, a1=1.62, a0=1.62, t4=1.6197, t3=1.6198, t2=1.6199, t1=1.6196, t0=1.6195, last_dec=1.62, b4=1.6197, b3=1.6199, b2=1.6199, b1=1.62, b0=1.62, code_a=31, code_b=31, cal_code=31, isup=-0.0017622, vsup=1.62, power_mw=2.8547, err_mv=121.82, memory_mv=15.869 and 8 more
row settling, missed on the schematic: 121.82 mV (at most 8) at ss fphase=100000000.0
row settling_100mhz, missed on the schematic: 121.82 mV (at most 8) at ss fphase=100000000.0
row gain_drift_settle, met on the schematic: 0.00584363 % (at most 0.2) at ss fphase=100000000.0
row memory, missed on the schematic: 15.8692 mV (at most 10) at ss fphase=100000000.0
row overshoot, missed on the schematic: 13.1965 % (at most 2) at ss fphase=100000000.0
row gain_100mhz, missed on the schematic: 2.14299 V/V (at least 1.97, at most 2.03) at ss fphase=100000000.0; 2 values from 2.1429 to 2.143, 2 outside
row power_100mhz, met on the schematic: 2.854722 mW (at most 8) at ss fphase=100000000.0
row settling_100mhz_corners, missed on the schematic: 121.82 mV (at most 8) at ss fphase=100000000.0
row gain_100mhz_corners, missed on the schematic: 2.14299 V/V (at least 1.97, at most 2.03) at ss fphase=100000000.0; 2 values from 2.1429 to 2.143, 2 outside
```

## settle at ss_cold

```
settle ss_cold fphase=100000000.0: tp_meas=1e-08, vin=-0.2..0.2, vprev=0, done_at=7.0579e-07, done_ns=705.79, pol_at=6.4561e-07, a4=-5.6261e-05, a3=-2.1196e-05, a2=1.6199, a1=1.62, a0=1.62, t4=-7.4871e-05, t3=1.6198, t2=-8.1904e-06, t1=1.6196, t0=1.6191, last_dec=1.62, b4=-2.1365e-05, b3=1.62, b2=-9.0794e-06, b1=4.951e-06, b0=1.62, code_a=7, code_b=11, cal_code=9, isup=-0.0017404, vsup=1.62, power_mw=2.8195, err_mv=15.612, memory_mv=16.874 and 8 more
row settling, missed on the schematic: 15.612 mV (at most 8) at ss_cold fphase=100000000.0
row settling_100mhz, missed on the schematic: 15.612 mV (at most 8) at ss_cold fphase=100000000.0
row gain_drift_settle, met on the schematic: 0.04619 % (at most 0.2) at ss_cold fphase=100000000.0
row memory, missed on the schematic: 16.8744 mV (at most 10) at ss_cold fphase=100000000.0
row overshoot, met on the schematic: 0 % (at most 2) at ss_cold fphase=100000000.0
row gain_100mhz, met on the schematic: 1.98148 V/V (at least 1.97, at most 2.03) at ss_cold fphase=100000000.0; 2 values from 1.9815 to 1.9824
row power_100mhz, met on the schematic: 2.819527 mW (at most 8) at ss_cold fphase=100000000.0
row settling_100mhz_corners, missed on the schematic: 15.612 mV (at most 8) at ss_cold fphase=100000000.0
row gain_100mhz_corners, met on the schematic: 1.98148 V/V (at least 1.97, at most 2.03) at ss_cold fphase=100000000.0; 2 values from 1.9815 to 1.9824
```

3 of 3 runs printed their figures.
