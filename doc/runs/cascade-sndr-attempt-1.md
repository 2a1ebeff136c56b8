# Cascade SNDR, first attempt

The first int3 and int4 (`ip/int3.spice`, `ip/int4.spice`) use the plan's
starting set, g = 1/8, a3 = 0.2, c4 = 0.6 and a4 = 0.24, from 25 fF units.
The `cascade` testbench at tt (`signoff sim signoff/iglisma.toml cascade
--corner tt`, 2026-12-25) took stage 1's figures from its own block
testbenches (int1 extracted) and int3's and int4's settled ratios and gains
from the int3 testbench: 0.1874, 0.02498 and 0.1999 on Ci3, 0.598 and 0.2397
on Ci4, 68.1 and 67.8 dB.

| Stage-1 ratios | Peak SNDR (dB) | At (dBFS) |
| --- | --- | --- |
| nominal | 82.69 | -1 |
| +3% | 79.88 | -2 |
| -3% | 79.39 | -3 |

The row asks for 80 dB. The long-run peaks of x3 and x4 at 0.6 V and
250 kHz were 0.46 V and 0.41 V.

The same model at tt with one effect taken out at a time, four of the eight
tones and amplitudes from -5 to -1 dBFS (`python3` on `measure.model`, the
model testbench's parameters of the CI run on 4842c83):

| Change | Nominal | +3% | -3% |
| --- | --- | --- | --- |
| none | 82.3 | 79.8 | 79.4 |
| every noise off | 93.6 | 84.5 | 84.0 |
| OTA1's noise off | 86.3 | 82.0 | 82.1 |
| OTA2 ideal | 82.6 | 79.7 | 79.6 |
| OTA1 ideal | 82.7 | 79.8 | 79.4 |
| int3 and int4 ideal | 82.1 | 79.9 | 79.4 |
| no kick and no offset | 82.7 | 79.5 | 79.6 |

OTA1's noise and stage 1's kT/C set the figure. Stage 2 and both OTAs'
gains change it by under 0.3 dB. The model's OTA1 noise is an estimate, the
noise density at the held operating point over the phase 2 loop's noise
bandwidth, so the next attempt starts by checking that estimate and then
weighs a quieter OTA1 against the single loop's rows.
