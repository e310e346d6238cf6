# Crossing study

This study runs each block's shortest benches once, outside CI, at the crossings of the specification's ranges that its own corners leave out. The specification's corners hold the supply at 3.3 V and cross the transistor corners with the passive corners at 0, 27 and 120 C. The study adds the supply 10 % low at 2.97 V and 10 % high at 3.63 V.

## Crossings

`study/crossings.toml` includes `signoff/cumbias.toml` and adds each corner of the specification at 2.97 V and at 3.63 V, named with `_low` and `_high`. It changes no limit. `make crossings` runs the iref, startup, loop, step and dist benches on the extracted netlists with `signoff sim`, without mismatch samples, in three runs.

| Run | Temp (C) | Corners, each at 3.3, 2.97 and 3.63 V | Crossings |
|---|---|---|---|
| cold | 0 | ss_rhigh, ss_rlow, ff_rhigh | slow and cold with each passive corner, slow and cold at low and high supply, and fast transistors against slow passives when cold |
| hot | 120 | ff_rhigh, ff_rlow, ss_rlow | fast and hot with each passive corner, fast and hot at low and high supply, and slow transistors against fast passives when hot |
| typical | 27 | tt at 2.97 and 3.63 V only | the supply's ends at the typical corner |

The typical run is the project's own addition. It shows how much of a change at the other crossings comes from the supply alone.

## Results

`make crossings` on the work tree of commit f24c097, when sign-off extracted capacitance alone, gave the figures below, each the worst of its bench at that crossing. Since extraction took wire resistance too, only the startup bench at ss_rhigh_low and 0 C has been run again, at commit aa13173 outside CI, and it gave a settle time of 138.4 us and a worst ratio of 0.99999. The reference's iref figure is the least and the greatest output current at 1.0 V and 2.3 V. The line figure sweeps the supply from 3.0 V to 3.6 V itself at the crossing's temperature, so it depends on the corner and the temperature but not on the crossing's supply. At ff_rhigh, for example, it reads 0.163 %/V at 0 C and 0.595 %/V at 120 C. The coefficient sweeps the temperature from 0 to 120 C itself at the crossing's supply, so it depends on the corner and the supply but not on the crossing's temperature.

The reference's figures are the same, to the digits shown, as those of the earlier run at commit d30420d, since the reference has not changed since. The amplifier was sized by the search at commit f24c097, and the distribution cell follows the reference's predicted current, so their figures are new.

### Reference, iref and startup benches

| Corner | Supply (V) | Temp (C) | iref least (uA) | iref greatest (uA) | tc (ppm/C) | start-up ratio | settle (us) | line (%/V) |
|---|---|---|---|---|---|---|---|---|
| ss_rhigh | 3.30 | 0 | 9.39 | 9.39 | 39.0 | 1.00000 | 35.0 | 0.121 |
| ss_rlow | 3.30 | 0 | 12.10 | 12.10 | 124.2 | 1.00000 | 30.2 | 0.119 |
| ss_rhigh | 2.97 | 0 | 9.38 | 9.39 | 39.0 | 1.00000 | 144.1 | 0.121 |
| ss_rlow | 2.97 | 0 | 12.09 | 12.10 | 122.4 | 1.00000 | 140.5 | 0.119 |
| ss_rhigh | 3.63 | 0 | 9.39 | 9.39 | 38.6 | 0.99999 | 8.5 | 0.121 |
| ss_rlow | 3.63 | 0 | 12.11 | 12.11 | 124.5 | 0.99999 | 8.4 | 0.119 |
| ff_rhigh | 3.30 | 0 | 8.33 | 8.33 | 116.4 | 0.99999 | 1.8 | 0.163 |
| ff_rhigh | 2.97 | 0 | 8.32 | 8.32 | 119.2 | 1.00000 | 6.6 | 0.163 |
| ff_rhigh | 3.63 | 0 | 8.33 | 8.33 | 93.2 | 1.00000 | 0.7 | 0.163 |
| ff_rhigh | 3.30 | 120 | 8.21 | 8.21 | 116.4 | 1.00000 | 0.4 | 0.595 |
| ff_rlow | 3.30 | 120 | 10.81 | 10.81 | 50.3 | 1.00000 | 0.4 | 0.224 |
| ff_rhigh | 2.97 | 120 | 8.20 | 8.20 | 119.2 | 1.00000 | 0.5 | 0.595 |
| ff_rlow | 2.97 | 120 | 10.79 | 10.81 | 49.6 | 1.00000 | 0.5 | 0.224 |
| ff_rhigh | 3.63 | 120 | 8.24 | 8.24 | 93.2 | 1.00000 | 0.3 | 0.595 |
| ff_rlow | 3.63 | 120 | 10.82 | 10.82 | 54.3 | 1.00000 | 0.3 | 0.224 |
| ss_rlow | 3.30 | 120 | 12.28 | 12.29 | 124.2 | 1.00000 | 0.8 | 0.155 |
| ss_rlow | 2.97 | 120 | 12.25 | 12.28 | 122.4 | 1.00000 | 1.3 | 0.155 |
| ss_rlow | 3.63 | 120 | 12.29 | 12.29 | 124.5 | 1.00000 | 0.5 | 0.155 |
| tt | 2.97 | 27 | 10.00 | 10.01 | 11.7 | 1.00000 | 9.3 | 0.124 |
| tt | 3.63 | 27 | 10.01 | 10.01 | 11.7 | 0.99999 | 1.1 | 0.124 |

### Amplifier, loop and step benches on cumbias_amp

| Corner | Supply (V) | Temp (C) | DC gain (dB) | UGF (MHz) | Phase margin (deg) | Slew (V/us) |
|---|---|---|---|---|---|---|
| ss_rhigh | 3.30 | 0 | 70.06 | 30.76 | 79.56 | 12.62 |
| ss_rlow | 3.30 | 0 | 70.49 | 34.17 | 72.77 | 15.51 |
| ss_rhigh | 2.97 | 0 | 69.85 | 29.72 | 79.66 | 12.61 |
| ss_rlow | 2.97 | 0 | 70.28 | 33.27 | 72.61 | 15.50 |
| ss_rhigh | 3.63 | 0 | 70.21 | 31.77 | 79.44 | 12.62 |
| ss_rlow | 3.63 | 0 | 70.63 | 35.03 | 72.91 | 15.52 |
| ff_rhigh | 3.30 | 0 | 70.10 | 29.69 | 80.11 | 11.50 |
| ff_rhigh | 2.97 | 0 | 69.90 | 28.63 | 80.17 | 11.49 |
| ff_rhigh | 3.63 | 0 | 70.23 | 30.73 | 80.02 | 11.51 |
| ff_rhigh | 3.30 | 120 | 68.66 | 19.10 | 82.38 | 11.09 |
| ff_rlow | 3.30 | 120 | 69.16 | 23.33 | 72.50 | 14.39 |
| ff_rhigh | 2.97 | 120 | 68.47 | 18.51 | 81.92 | 11.08 |
| ff_rlow | 2.97 | 120 | 68.98 | 22.77 | 72.05 | 14.38 |
| ff_rhigh | 3.63 | 120 | 68.79 | 19.74 | 82.79 | 11.13 |
| ff_rlow | 3.63 | 120 | 69.28 | 23.88 | 72.93 | 14.40 |
| ss_rlow | 3.30 | 120 | 69.27 | 24.39 | 72.51 | 15.58 |
| ss_rlow | 2.97 | 120 | 69.07 | 23.82 | 72.12 | 15.56 |
| ss_rlow | 3.63 | 120 | 69.40 | 24.92 | 72.88 | 15.58 |
| tt | 2.97 | 27 | 69.85 | 28.18 | 77.14 | 13.52 |
| tt | 3.63 | 27 | 70.17 | 29.90 | 77.43 | 13.54 |

### Distribution cell, dist bench

| Corner | Supply (V) | Temp (C) | Copy error (%) | Output resistance (Mohm) |
|---|---|---|---|---|
| ss_rhigh | 3.30 | 0 | 0.125 | 134.9 |
| ss_rlow | 3.30 | 0 | 0.101 | 130.2 |
| ss_rhigh | 2.97 | 0 | 0.125 | 134.9 |
| ss_rlow | 2.97 | 0 | 0.101 | 130.2 |
| ss_rhigh | 3.63 | 0 | 0.125 | 135.0 |
| ss_rlow | 3.63 | 0 | 0.101 | 130.3 |
| ff_rhigh | 3.30 | 0 | 0.164 | 117.4 |
| ff_rhigh | 2.97 | 0 | 0.164 | 117.3 |
| ff_rhigh | 3.63 | 0 | 0.164 | 117.5 |
| ff_rhigh | 3.30 | 120 | 0.148 | 136.9 |
| ff_rlow | 3.30 | 120 | 0.117 | 133.7 |
| ff_rhigh | 2.97 | 120 | 0.148 | 136.8 |
| ff_rlow | 2.97 | 120 | 0.117 | 133.6 |
| ff_rhigh | 3.63 | 120 | 0.147 | 137.4 |
| ff_rlow | 3.63 | 120 | 0.117 | 133.9 |
| ss_rlow | 3.30 | 120 | 0.082 | 165.2 |
| ss_rlow | 2.97 | 120 | 0.082 | 165.0 |
| ss_rlow | 3.63 | 120 | 0.082 | 165.2 |
| tt | 2.97 | 27 | 0.126 | 127.4 |
| tt | 3.63 | 27 | 0.126 | 127.6 |

Every binding row held at every crossing.

| Row | Limit | Worst over the crossings | Where |
|---|---|---|---|
| dc_gain | at least 60 dB | 68.47 | ff_rhigh, 2.97 V, 120 C |
| ugf | at least 15 MHz | 18.51 | ff_rhigh, 2.97 V, 120 C |
| phase_margin | at least 55 deg | 72.05 | ff_rlow, 2.97 V, 120 C |
| iref_tc | at most 500 ppm/C | 124.5 | ss_rlow, 3.63 V |
| iref_value | 5 to 20 uA | 8.20 | ff_rhigh, 2.97 V, 120 C |
| startup | 0.95 to 1.05 | 0.99999 | |
| dist_copy | at most 5 % | 0.164 | ff_rhigh, 2.97 V, 0 C |
| dist_rout | at least 20 Mohm | 117.3 | ff_rhigh, 2.97 V, 0 C |

## What failed

Two stretch rows missed at crossings. Neither is a binding row, so the design was not changed, and no crossing was added as a corner of the project's configuration.

| Row | Limit | Worst at a crossing | Where | At the specification's corners |
|---|---|---|---|---|
| startup_time | at most 50 us | 144.1 us | ss_rhigh, 2.97 V, 0 C | 35.0 us, met |
| iref_line | at most 0.1 %/V | 0.595 %/V | ff_rhigh, 120 C | 0.164 %/V, missed |

The start-up is slow at low supply because each loop's kick is a stack of three diode-connected devices, whose current at 2.97 V and ss at 0 C comes from about 1 V across each. In the run at commit d30420d both loops were slow. The PTC loop held off took 144 us to settle, and the NTC loop 106 us. Three stack sizes were tried, on a scratch work tree over commit 19a44ca with the start-up devices changed in design/bias.toml, through `signoff sim study/crossings.toml startup iref --corner ss_rhigh_low,ss_rlow_low --at temp=0`.

| Attempt | NTC stack | PTC stack | Settle at ss_rhigh, 2.97 V, 0 C | At ff_rhigh, 3.63 V, 120 C |
|---|---|---|---|---|
| 1, as built | 12/0.65 um, 3 fingers | 6/1 um, 2 fingers | 144.1 us | 8.24 uA, 93.2 ppm/C |
| 2 | 36/0.65 um, 9 fingers | 24/0.65 um, 6 fingers | 65.4 us | not run |
| 3 | 60/0.65 um, 15 fingers | 36/0.65 um, 9 fingers | 51.7 us | 8.46 uA, 142.6 ppm/C |

The third stack still missed 50 us, and its leakage once the reference runs raised the output at ff_rhigh, 3.63 V and 120 C by 2.6 % and the coefficient there from 93.2 to 142.6 ppm/C. A diode stack strong enough for 2.97 V leaks at 3.63 V, so meeting the row at low supply needs a start-up that turns itself off, which is a redesign of the reference and not a resizing. The design keeps the first stack.

The line sensitivity at ff_rhigh and 120 C is more than three times that at 27 C. The specification's iref_line row measures it at 27 C, where it already misses, and its iref_line_ends row at 0 and 120 C reads the same 0.595 %/V at ff_rhigh and 120 C in the sign-off run at commit f24c097. The study did not look for its cause.

Commit 9ee7318 replaced both stacks with switched injectors, which a copy of each loop's current turns off, and cascoded MP2. In the sign-off run at commit 4f3fc40, on `signoff run signoff/cumbias.toml` with wire resistance, the startup_time_low row at 2.97 V read 0.83 us at worst (ss_rhigh, 120 C), and the iref_line_ends row 0.096 %/V at worst (ff_rhigh, 120 C). The crossings above were not run again on that design.

## Not run

These crossings were not run.

- The resistor and capacitor corners apart, such as wcs resistors with bcs capacitors, because the limits file moves them together.
- The sf and fs transistor corners.
- ss_rhigh when hot and ff_rlow when cold, and tt at 0 and 120 C.
- Supplies beyond 10 % from 3.3 V.
- Mismatch samples, and the drift, supply, psrr and offset benches and the refloop command, at any crossing.
