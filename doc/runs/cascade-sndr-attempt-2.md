# Cascade SNDR, second attempt

The first attempt found the cascade limited by OTA1's noise and stage 1's kT/C
(`cascade-sndr-attempt-1.md`). This attempt checked the model's estimate of
OTA1's noise before changing any circuit.

The range testbench gave the noise density of OTA1 at 100 kHz, and the model
spread that density over the noise bandwidth of the phase 2 loop
(pi/2 times the 166.5 MHz pole at tt). A `.noise` sweep from 1 kHz to 1 GHz
at the same operating point (ngspice on the range testbench of the model run
at tt, 2026-12-25) shows that 100 kHz still lies on the flicker slope:

| Frequency | Input noise (nV/rtHz) |
| --- | --- |
| 1 kHz | 102.2 |
| 10 kHz | 32.3 |
| 100 kHz | 11.43 |
| 1 MHz | 6.41 |
| 10 MHz | 5.68 |
| 63 MHz | 5.62 (lowest) |
| 1 GHz | 7.50 |

Only the white floor folds into the band when x1 is sampled, so the old
estimate held about four times the floor's power. The flicker excess above
the floor falls as 1/f and adds only its own in-band part. The range
testbench now prints the floor at 10 MHz (`ota1_noise_nv`, 5.68 nV/rtHz at
tt) and the in-band flicker from 305 Hz to 250 kHz (`ota1_flicker_uv`,
8.24 uV at tt, from the excess at 10 kHz times ln(250 kHz / 305 Hz)). The
model adds the flicker as white noise of the same in-band power, 40 times its
square.

With the corrected noise and the settling of OTA2, int3 and int4 from their
testbenches, the model testbench at tt (`signoff sim signoff/iglisma.toml
model --corner tt`, 2026-12-25, int1 extracted) read:

| Stage-1 ratios | Peak SNDR (dB) | At (dBFS) |
| --- | --- | --- |
| nominal | 84.68 | -1 |
| +3% | 81.20 | -2 |
| -3% | 80.85 | -3 |

The row asks for 80 dB, which tt now meets with 0.85 dB to spare. The
single loop's figure in the same run moved from 59.89 to 60.03 dB.

The CI runs on commits d5e6d71 and 99ebcf5 gave the worst case at each corner:

| Corner | OTA1 floor (nV/rtHz) | OTA1 in-band flicker (uV) | Cascade (dB) | Set by |
| --- | --- | --- | --- | --- |
| tt | 5.68 | 8.24 | 80.85 | -3% |
| ss_cold | 5.21 | 7.87 | 81.22 | -3% |
| ss_hot | 6.64 | 9.55 | 79.73 | -3% (83.29 nominal, 81.87 at +3%) |
| ff_hot | 6.32 | 8.69 | 80.23 | -3% |

ss_hot misses by 0.27 dB, where OTA1 is noisiest. The row stays open after
this attempt. The third attempt can weigh a larger Cs1 or a quieter OTA1
against the single loop's rows, which both would move.
