# One-sample memory against the follower's size

The one-sample memory of the shared amplifier input was read with the sampler_channel bench at tt on copies of the core's schematic (spice/wg_core.spice, sha256 b07414aab6a3...) in which both followers Min were cut from 12/1 um to 8/1 and 6/1 um, with junction areas scaled to the width. Each copy was named as wg_core's schematic in a copy of signoff/wendel_gain.toml under build/memtry, and run with `signoff sim build/memtry/wg_W.toml sampler_channel --schematic --corner tt`, ngspice-45 on one thread. The core was not redrawn, so these are schematic figures.

| Min (um) | Capacitance on ainp, every switch off (fF) | Memory, channel 1 / 2 (%) | Attenuation after a zero sample | THD at vod (dB) |
|---|---|---|---|---|
| 12/1 (the design) | 12.40 | 1.239 / 1.244 | 0.9676 | -69.9 |
| 8/1 | | 1.106 / 1.112 | 0.9689 | |
| 6/1 | 10.03 | 1.040 / 1.046 | 0.9695 | -55.9 |

The follower's gate is about 4.8 fF of the 12.4 fF on each amplifier input, and halving it takes the memory in this bench from 1.24 to 1.04%, still above the 1% that the memory row allows, while the THD at the output falls by 14 dB at tt. The rest of the capacitance lies outside the follower's gate (the channels' switches, the wiring and the rest of the core) and was not broken down further. The settle bench, whose memory is the row, reads about 1.4% on the design, so cutting the follower alone cannot meet the row.
