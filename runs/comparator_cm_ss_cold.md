# Comparator threshold against residue common mode (ss_cold)

This is the sweep of the tt record at ss, -40 C and 1.62 V with high R and C, on the same netlists and bench. You repeat it with `signoff sim signoff/wendel_gain.toml cmp_cm --corner ss_cold` (run ccm2_sscold under build/h_clock, schematic). It took about 4 minutes, and 0 of 10 brackets failed.

## Results

Each entry is the threshold minus the compare level, in mV.

| Residue common mode | pol 0 | pol 1 |
|---|---|---|
| 0.850 V | -0.270 | +0.270 |
| 0.875 V | -0.348 | +0.348 |
| 0.900 V | -0.410 | +0.410 |
| 0.925 V | -0.473 | +0.473 |
| 0.950 V | -0.496 | +0.504 |

| Figure | Value | Target |
|---|---|---|
| Threshold shift over 0.85 to 0.95 V, each polarity | 0.227 and 0.234 mV | under 0.4 mV |
| Mean threshold magnitude at 0.9 V | 400.41 mV | 400 mV |
| Offset common to both polarities at 0.9 V | 0 mV | |

Both thresholds move outwards by 0.27 to 0.50 mV, a gain error of about 0.1% that the polarity swap does not cancel. With the residue short's body at vdd they moved inwards by 0.33 to 0.37 mV and the shift over common mode was 0.039 mV. The short now conducts at this corner. The likely cause, not tested apart, is its release charge, which splits between in_p and in_n by the residue switches' Ron and so depends on the residue levels. The shift over common mode is within its target but is six times what it was.

## Former comparator

The rest of this record describes the comparator with the residue short's body at vdd.

Both thresholds move inwards by 0.33 mV, which the polarity swap does not cancel. It is a gain error of 0.08%. The hold switches' release charge reaches the far plates through the residue switches, whose Ron differs between 0.7 V and 1.1 V at this corner. Scratch copies run once at 0.9 V (20 mV bracket, 11 bisection steps, not kept) with the earlier regular-Vt preamplifier pair put the shift at 0.43 mV with one residue switch a side and 0.28 mV with two. With one switch, a smaller hold PMOS (regular-Vt, 1/0.15 um) gave 0.42 mV and a wider PMOS in the residue switch 0.38 mV.
