# Comparator threshold against residue common mode (ss_cold)

This is the sweep of the tt record at ss, -40 C and 1.62 V with high R and C, on the same netlists and bench. You repeat it with `signoff sim signoff/wendel_gain.toml cmp_cm --corner ss_cold`. It took about 4 minutes, and 0 of 10 brackets failed.

## Results

Each entry is the threshold minus the compare level, in mV.

| Residue common mode | pol 0 | pol 1 |
|---|---|---|
| 0.850 V | +0.371 | -0.371 |
| 0.875 V | +0.348 | -0.348 |
| 0.900 V | +0.332 | -0.332 |
| 0.925 V | +0.332 | -0.332 |
| 0.950 V | +0.348 | -0.348 |

| Figure | Value | Target |
|---|---|---|
| Threshold shift over 0.85 to 0.95 V, each polarity | 0.039 mV | under 0.4 mV |
| Mean threshold magnitude at 0.9 V | 399.67 mV | 400 mV |
| Offset common to both polarities at 0.9 V | 0 mV | |

Both thresholds move inwards by 0.33 mV, which the polarity swap does not cancel. It is a gain error of 0.08%. The hold switches' release charge reaches the far plates through the residue switches, whose Ron differs between 0.7 V and 1.1 V at this corner. Scratch copies run once at 0.9 V (20 mV bracket, 11 bisection steps, not kept) with the earlier regular-Vt preamplifier pair put the shift at 0.43 mV with one residue switch a side and 0.28 mV with two. With one switch, a smaller hold PMOS (regular-Vt, 1/0.15 um) gave 0.42 mV and a wider PMOS in the residue switch 0.38 mV.
