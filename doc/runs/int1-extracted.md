# First integrator, schematic against extracted

The int1 and offset testbenches were run at the four corners twice on
2026-12-23, once on the schematic of int1_ota and int1_sc (without their
wire-load estimates) and once on the netlists that signoff extracts from
`build/gds/int1_ota.gds` and `build/gds/int1_sc.gds` (capacitance only). The
bias block, the clock generator, int2 and OTA1's CMFB copy in the offset
testbench are schematics in both runs. The offset row is run at tt only, over
its 30 mismatch samples, and shows mean - 3 sigma to mean + 3 sigma. Both runs
used the offset testbench before it moved to gear integration.

Schematic figures from `signoff sim -j 2 signoff/iglisma.toml int1 offset --schematic`, extracted figures from `signoff sim -j 2 signoff/iglisma.toml int1 offset`.

| Row | Figure | Limit | Corner | Schematic | Extracted | Change | Unit |
|---|---|---|---|---|---|---|---|
| ota1_gain | int1.gain_db | >= 60 | tt | 76.56 | 76.56 | +0.0 % | dB |
| ota1_gain | int1.gain_db | >= 60 | ss_cold | 76.65 | 76.64 | -0.0 % | dB |
| ota1_gain | int1.gain_db | >= 60 | ss_hot | 74.8 | 74.79 | -0.0 % | dB |
| ota1_gain | int1.gain_db | >= 60 | ff_hot | 75.19 | 75.19 | -0.0 % | dB |
| int1_pole | int1.pole_mhz | >= 80 | tt | 200.4 | 166.7 | -16.8 % | MHz |
| int1_pole | int1.pole_mhz | >= 80 | ss_cold | 200.8 | 167.9 | -16.4 % | MHz |
| int1_pole | int1.pole_mhz | >= 80 | ss_hot | 173.1 | 144 | -16.8 % | MHz |
| int1_pole | int1.pole_mhz | >= 80 | ff_hot | 197.6 | 162.7 | -17.6 % | MHz |
| int1_slew | int1.slew_v_per_us | >= 102 | tt | 247.7 | 200.6 | -19.0 % | V/us |
| int1_slew | int1.slew_v_per_us | >= 102 | ss_cold | 229.3 | 188 | -18.0 % | V/us |
| int1_slew | int1.slew_v_per_us | >= 102 | ss_hot | 213.2 | 175.4 | -17.8 % | V/us |
| int1_slew | int1.slew_v_per_us | >= 102 | ff_hot | 262.7 | 207.4 | -21.0 % | V/us |
| int1_switch_rc | int1.rc_mhz | >= 80 | tt | 975.4 | 979.1 | +0.4 % | MHz |
| int1_switch_rc | int1.rc_mhz | >= 80 | ss_cold | 686.9 | 691.1 | +0.6 % | MHz |
| int1_switch_rc | int1.rc_mhz | >= 80 | ss_hot | 563.5 | 566.4 | +0.5 % | MHz |
| int1_switch_rc | int1.rc_mhz | >= 80 | ff_hot | 1178 | 1182 | +0.3 % | MHz |
| int1_pm | int1.pm_deg | >= 60 | tt | 81.53 | 84.13 | +3.2 % | deg |
| int1_pm | int1.pm_deg | >= 60 | ss_cold | 85.38 | 87.14 | +2.1 % | deg |
| int1_pm | int1.pm_deg | >= 60 | ss_hot | 86.76 | 88.15 | +1.6 % | deg |
| int1_pm | int1.pm_deg | >= 60 | ff_hot | 79.28 | 82.5 | +4.1 % | deg |
| int1_cm_pm | int1.cm_pm_deg | >= 45 | tt | 92.26 | 92.02 | -0.3 % | deg |
| int1_cm_pm | int1.cm_pm_deg | >= 45 | ss_cold | 91.53 | 91.25 | -0.3 % | deg |
| int1_cm_pm | int1.cm_pm_deg | >= 45 | ss_hot | 91.93 | 91.59 | -0.4 % | deg |
| int1_cm_pm | int1.cm_pm_deg | >= 45 | ff_hot | 93.65 | 93.29 | -0.4 % | deg |
| int1_pm_p1 | int1.pm_p1_deg | >= 45 | tt | 79.07 | 81.99 | +3.7 % | deg |
| int1_pm_p1 | int1.pm_p1_deg | >= 45 | ss_cold | 84.02 | 86.03 | +2.4 % | deg |
| int1_pm_p1 | int1.pm_p1_deg | >= 45 | ss_hot | 85.23 | 86.99 | +2.1 % | deg |
| int1_pm_p1 | int1.pm_p1_deg | >= 45 | ff_hot | 75.95 | 79.8 | +5.1 % | deg |
| int1_cm_pm_p1 | int1.cm_pm_p1_deg | >= 45 | tt | 97.04 | 97.04 | +0.0 % | deg |
| int1_cm_pm_p1 | int1.cm_pm_p1_deg | >= 45 | ss_cold | 96.64 | 96.41 | -0.2 % | deg |
| int1_cm_pm_p1 | int1.cm_pm_p1_deg | >= 45 | ss_hot | 97.3 | 96.98 | -0.3 % | deg |
| int1_cm_pm_p1 | int1.cm_pm_p1_deg | >= 45 | ff_hot | 98.79 | 98.7 | -0.1 % | deg |
| offset | offset.offset_mv | >= -8 <= 8 (3sigma, 30 samples) | tt | -4.41 to 4.417 | -3.768 to 3.775 |  | mV |

The wiring of int1_sc adds about 50 fF from each summing node to VSS, 70 fF
from each output to VSS and up to 50 fF between neighbouring nets. That load
takes about 17% from the loop's crossover and about 19% from the slew at
every corner, and the phase margins rise by 2 to 4 degrees because the
crossover moves down. The DC gain and the switch path do not move. Every row
stays well inside its limit on the extracted netlist. The lowest margins are
the pole (144 MHz against 80 MHz) and the slew (175 V/us against 102 V/us),
both at ss_hot.

The offset is lower on the extracted netlist. The layout splits each input
device and each folding source into two pieces, and the kit gives every
instance its own mismatch draw, including a length mismatch that does not
scale with area, so two pieces average part of it away. That is the likely
cause, but no run separated it. The schematic figure is the more cautious
one.

To repeat the runs, use `make gds` and the two commands above. `python3 -m
measure.compare` writes the table from the two runs' `spec/values.csv`.
