# Settle bench with 100 MHz phases

ngspice through `signoff sim`, runs under build/records/settle_100mhz made by `make` (see mk/records.mk). Each section is one bench at one corner, as signoff printed it, followed by every figure that its post scripts printed. Every block is simulated as its schematic except wg_core, which is extracted from its layout wherever a bench holds it.

## settle at ff

```
settle ff fphase=100000000.0: tp_meas=1e-08, vin=-0.2..0.2, vprev=0, done_at=7.0552e-07, done_ns=705.52, pol_at=6.4546e-07, a4=1.9798, a3=1.9799, a2=1.9799, a1=1.98, a0=1.98, t4=1.9799, t3=1.98, t2=1.98, t1=1.98, t0=1.98, last_dec=1.98, b4=1.9801, b3=1.98, b2=1.98, b1=1.98, b0=1.98, code_a=31, code_b=31, cal_code=31, isup=-0.0019874, vsup=1.98, power_mw=3.9351, err_mv=73.97, memory_mv=1.4462 and 8 more
row settling, missed on the schematic: 73.9702 mV (at most 8) at ff fphase=100000000.0
row settling_100mhz, missed on the schematic: 73.9702 mV (at most 8) at ff fphase=100000000.0
row gain_drift_settle, met on the schematic: 0.0113198 % (at most 0.2) at ff fphase=100000000.0
row memory, met on the schematic: 1.4462 mV (at most 10) at ff fphase=100000000.0
row overshoot, missed on the schematic: 18.8457 % (at most 2) at ff fphase=100000000.0
row gain_100mhz, met on the schematic: 2.00588 V/V (at least 1.97, at most 2.03) at ff fphase=100000000.0; 2 values from 2.0057 to 2.0059
row power_100mhz, met on the schematic: 3.935088 mW (at most 8) at ff fphase=100000000.0
row settling_100mhz_corners, missed on the schematic: 73.9702 mV (at most 8) at ff fphase=100000000.0
row gain_100mhz_corners, met on the schematic: 2.00588 V/V (at least 1.97, at most 2.03) at ff fphase=100000000.0; 2 values from 2.0057 to 2.0059
```

## settle at ss

```
settle ss fphase=100000000.0: tp_meas=1e-08, vin=-0.2..0.2, vprev=0, done_at=7.0571e-07, done_ns=705.71, pol_at=6.4559e-07, a4=-5.3496e-05, a3=-1.5976e-05, a2=-5.3509e-06, a1=3.9005e-05, a0=3.3724e-05, t4=2.0194e-05, t3=-1.8747e-05, t2=-3.2033e-06, t1=1.5622e-05, t0=1.6198, last_dec=1.0851e-06, b4=-0.00020939, b3=-4.2036e-05, b2=-2.2528e-05, b1=1.8416e-05, b0=-2.729e-06, code_a=0, code_b=0, cal_code=0, isup=-0.0017309, vsup=1.62, power_mw=2.804, err_mv=144.09, memory_mv=0.21731 and 8 more
row settling, missed on the schematic: 144.088 mV (at most 8) at ss fphase=100000000.0
row settling_100mhz, missed on the schematic: 144.088 mV (at most 8) at ss fphase=100000000.0
row gain_drift_settle, met on the schematic: 0.0844637 % (at most 0.2) at ss fphase=100000000.0
row memory, met on the schematic: 0.217309 mV (at most 10) at ss fphase=100000000.0
row overshoot, met on the schematic: 0 % (at most 2) at ss fphase=100000000.0
row gain_100mhz, missed on the schematic: 1.8264 V/V (at least 1.97, at most 2.03) at ss fphase=100000000.0; 2 values from 1.8264 to 1.8279, 2 outside
row power_100mhz, met on the schematic: 2.804037 mW (at most 8) at ss fphase=100000000.0
row settling_100mhz_corners, missed on the schematic: 144.088 mV (at most 8) at ss fphase=100000000.0
row gain_100mhz_corners, missed on the schematic: 1.8264 V/V (at least 1.97, at most 2.03) at ss fphase=100000000.0; 2 values from 1.8264 to 1.8279, 2 outside
```

## settle at ss_cold

```
settle ss_cold fphase=100000000.0: tp_meas=1e-08, vin=-0.2..0.2, vprev=0, done_at=7.0579e-07, done_ns=705.79, pol_at=6.4561e-07, a4=-6.6387e-05, a3=-2.194e-05, a2=-1.158e-05, a1=2.4442e-05, a0=2.3674e-05, t4=4.8191e-06, t3=-2.1617e-05, t2=-7.4688e-06, t1=1.5328e-05, t0=1.6196, last_dec=1.2494e-08, b4=-0.00012679, b3=-2.2108e-05, b2=-1.2049e-05, b1=1.4513e-05, b0=-4.0154e-08, code_a=0, code_b=0, cal_code=0, isup=-0.001733, vsup=1.62, power_mw=2.8075, err_mv=100.51, memory_mv=0.81884 and 8 more
row settling, missed on the schematic: 100.509 mV (at most 8) at ss_cold fphase=100000000.0
row settling_100mhz, missed on the schematic: 100.509 mV (at most 8) at ss_cold fphase=100000000.0
row gain_drift_settle, met on the schematic: 0.0806919 % (at most 0.2) at ss_cold fphase=100000000.0
row memory, met on the schematic: 0.818844 mV (at most 10) at ss_cold fphase=100000000.0
row overshoot, met on the schematic: 0 % (at most 2) at ss_cold fphase=100000000.0
row gain_100mhz, missed on the schematic: 1.90409 V/V (at least 1.97, at most 2.03) at ss_cold fphase=100000000.0; 2 values from 1.9041 to 1.9056, 2 outside
row power_100mhz, met on the schematic: 2.807538 mW (at most 8) at ss_cold fphase=100000000.0
row settling_100mhz_corners, missed on the schematic: 100.509 mV (at most 8) at ss_cold fphase=100000000.0
row gain_100mhz_corners, missed on the schematic: 1.90409 V/V (at least 1.97, at most 2.03) at ss_cold fphase=100000000.0; 2 values from 1.9041 to 1.9056, 2 outside
```

3 of 3 runs printed their figures.
