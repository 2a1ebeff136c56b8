# Where CI's time goes

CI aims at 30 minutes on eight cores and budgets 10,000 s for the sum of every
testbench and fault run, so that a two-core machine lands a change inside its
120-minute limit. The time of a run is the spread of the modification times of
the files in its folder, from the deck or command line that signoff writes as
the run starts to the last file it writes. `python3 -m measure.runtime
build/signoff/iglisma build/signoff/int1` writes the tables below from a
sign-off run's folders. Each ngspice run uses one thread.

## After

CI's script on a clean clone of commit 4842c83, beside ../shared, with an empty
HOME and CI=true, on the eight cores of the development machine on 2026-12-25
with nothing else running:

    HOME=$(mktemp -d) CI=true bash .ci/run

It exited 0 after 1276 s (21.3 minutes). `signoff/iglisma.toml` ended
`SIGNOFF OPEN` (model_sndr and the half_tail listed miss) after 1084 s of rows
and 131 s of faults, and `signoff/int1.toml` ended `SIGNOFF PASS`. The sum of
every testbench and fault run is 8326 s, inside the 10,000 s budget, so a
two-core machine needs about 8326 / 2 s plus the set-up, about 75 minutes.
Every run took less than a third of its time-out: the longest, the ramp
record, 647 s of 45 minutes, the swing records 496 s at most of 45, the power
record 148 s of 30.

Configuration `iglisma`

| Testbench | Runs | Seconds by run | Sum (s) |
| --- | --- | --- | --- |
| swing | 4 | tt 477, ss_cold 479, ss_hot 452, ff_hot 496 | 1904 |
| dcgain | 4 | tt 368, ss_cold 380, ss_hot 352, ff_hot 388 | 1487 |
| agreement | 4 | tt 269, ss_cold 276, ss_hot 237, ff_hot 270 | 1052 |
| overload | 2 | tt 431, ss_cold 435 | 866 |
| ramp | 1 | tt 647 | 647 |
| model | 4 | tt 116, ss_cold 131, ss_hot 99, ff_hot 121 | 467 |
| transfer | 4 | tt 64, ss_cold 74, ss_hot 52, ff_hot 67 | 258 |
| offset | 30 | 7 to 9 over 30 runs | 229 |
| int1 | 4 | tt 39, ss_cold 44, ss_hot 33, ff_hot 42 | 158 |
| clkgen | 4 | tt 39, ss_cold 39, ss_hot 36, ff_hot 39 | 154 |
| power | 1 | tt 148 | 148 |
| decimator_flow | 1 | tt 145 | 145 |
| int2 | 4 | tt 28, ss_cold 32, ss_hot 22, ff_hot 28 | 110 |
| comparator | 4 | tt 18, ss_cold 20, ss_hot 19, ff_hot 21 | 77 |
| lshift | 4 | tt 6, ss_cold 7, ss_hot 6, ff_hot 6 | 25 |
| decimator | 1 | tt 13 | 13 |
| all testbenches | | | 7742 |

| Fault | Runs | Seconds by run | Sum (s) |
| --- | --- | --- | --- |
| bias_long_resistor | 4 | transfer tt 61, transfer ss_cold 65, transfer ss_hot 52, transfer ff_hot 61 | 241 |
| bias_resistor | 4 | int1 tt 40, int1 ss_cold 46, int1 ss_hot 34, int1 ff_hot 42 | 163 |
| half_tail | 4 | int1 tt 43, int1 ss_cold 48, int1 ss_hot 34, int1 ff_hot 42 | 167 |
| sinc3_narrow_integrators | 1 | decimator tt 12 | 12 |
| all faults | | | 582 |

Configuration `int1`

| Testbench | Runs | Seconds by run | Sum (s) |
| --- | --- | --- | --- |
| ota1 | 3 | tt 1, ss_hot 0, ff_hot 1 | 2 |
| all testbenches | | | 2 |

| Fault | Runs | Seconds by run | Sum (s) |
| --- | --- | --- | --- |
| open_unit | 0 | none | 0 |
| all faults | | | 0 |

Sum of every testbench and fault run: 8326 s

## Last run, commit 240b4a5

CI's script on a fresh clone of commit 240b4a5 (the netlists and testbenches
of 99ebcf5, with its records in the documents), in a new folder beside
../shared, with an empty HOME and CI=true, on 2026-12-25: it exited 0 after
2220 s (37.0 minutes) on eight cores, and its testbench and fault runs add up
to 11,625 s. The sum is inside the 12,000 s allowed with the cascade, and the
wall time is over the 35 minutes aimed at, as on 99ebcf5. The cascade record
started 1169 s into the run and ended at 1964 s, so it alone set the last
13 minutes. The last lines printed `signoff/pending` with every row that
failed: model_sndr, cascade_sndr, single_loop_power and the half_tail
listed miss, beside ci_time and the project's other open rows.

Configuration `iglisma`

| Testbench | Runs | Seconds by run | Sum (s) |
| --- | --- | --- | --- |
| swing | 4 | tt 459, ss_cold 503, ss_hot 460, ff_hot 490 | 1912 |
| dcgain | 4 | tt 383, ss_cold 390, ss_hot 358, ff_hot 395 | 1526 |
| agreement | 4 | tt 279, ss_cold 297, ss_hot 283, ff_hot 302 | 1160 |
| model | 4 | tt 271, ss_cold 270, ss_hot 254, ff_hot 247 | 1042 |
| overload | 2 | tt 442, ss_cold 429 | 872 |
| cascade_whole | 1 | tt 795 | 795 |
| ramp | 1 | tt 695 | 695 |
| power | 1 | tt 436 | 436 |
| clkgen | 4 | tt 94, ss_cold 99, ss_hot 79, ff_hot 81 | 353 |
| transfer | 4 | tt 71, ss_cold 72, ss_hot 51, ff_hot 73 | 267 |
| standin | 1 | tt 256 | 256 |
| offset | 30 | 7 to 11 over 30 runs | 249 |
| int3 | 4 | tt 50, ss_cold 53, ss_hot 48, ff_hot 52 | 204 |
| int1 | 4 | tt 45, ss_cold 47, ss_hot 37, ff_hot 47 | 175 |
| decimator_flow | 1 | tt 154 | 154 |
| int2 | 4 | tt 36, ss_cold 42, ss_hot 30, ff_hot 35 | 144 |
| comparator | 4 | tt 22, ss_cold 19, ss_hot 18, ff_hot 20 | 80 |
| lshift | 4 | tt 6, ss_cold 7, ss_hot 6, ff_hot 6 | 24 |
| decimator | 1 | tt 16 | 16 |
| all testbenches | | | 10361 |

| Fault | Runs | Seconds by run | Sum (s) |
| --- | --- | --- | --- |
| bias_long_resistor | 4 | transfer tt 62, transfer ss_cold 127, transfer ss_hot 118, transfer ff_hot 111 | 418 |
| bias_resistor | 4 | int1 tt 84, int1 ss_cold 45, int1 ss_hot 70, int1 ff_hot 70 | 269 |
| half_tail | 4 | int1 tt 87, int1 ss_cold 48, int1 ss_hot 70, int1 ff_hot 75 | 279 |
| int3_x2_branch | 4 | int3 tt 94, int3 ss_cold 62, int3 ss_hot 60, int3 ff_hot 64 | 280 |
| sinc3_narrow_integrators | 1 | decimator tt 16 | 16 |
| all faults | | | 1263 |

Configuration `int1`

| Testbench | Runs | Seconds by run | Sum (s) |
| --- | --- | --- | --- |
| ota1 | 3 | tt 1, ss_hot 0, ff_hot 1 | 1 |
| all testbenches | | | 1 |

| Fault | Runs | Seconds by run | Sum (s) |
| --- | --- | --- | --- |
| open_unit | 0 | none | 0 |
| all faults | | | 0 |

Sum of every testbench and fault run: 11625 s

## Commit 99ebcf5

CI's script on a clean clone of commit 99ebcf5, with stage 2 in the top cell,
beside ../shared, with an empty HOME and CI=true, on 2026-12-25: it exited 0
after 2174 s (36.2 minutes) on eight cores, and its testbench and fault runs
add up to 11,262 s, against 35 minutes and 12,000 s with the cascade's parts.
The sum is inside its budget and the wall time is not. The cascade record
(`cascade_whole`, 792 s) started about 19 minutes into the run, so the run
ended about 13 minutes after that. The miss is listed in `signoff/pending`.

The single-loop testbenches place `iglisma_single`, so their times are those
of the runs before. The power testbench holds stage 2 on transistors and
took 384 s in place of about 140. The cascade's model figures now come from
the `model` testbench, which runs stage 1's block testbenches once for both
loops, and the `cascade` testbench is gone (874 s on 380786d, against 491 s
added to `model`).

Configuration `iglisma`

| Testbench | Runs | Seconds by run | Sum (s) |
| --- | --- | --- | --- |
| swing | 4 | tt 489, ss_cold 513, ss_hot 477, ff_hot 533 | 2013 |
| dcgain | 4 | tt 411, ss_cold 416, ss_hot 379, ff_hot 423 | 1629 |
| agreement | 4 | tt 233, ss_cold 242, ss_hot 222, ff_hot 246 | 943 |
| model | 4 | tt 231, ss_cold 246, ss_hot 213, ff_hot 233 | 924 |
| overload | 2 | tt 421, ss_cold 404 | 825 |
| cascade_whole | 1 | tt 792 | 792 |
| ramp | 1 | tt 587 | 587 |
| power | 1 | tt 384 | 384 |
| clkgen | 4 | tt 74, ss_cold 82, ss_hot 68, ff_hot 74 | 298 |
| standin | 1 | tt 284 | 284 |
| offset | 30 | 8 to 12 over 30 runs | 269 |
| transfer | 4 | tt 64, ss_cold 64, ss_hot 48, ff_hot 59 | 236 |
| int3 | 4 | tt 56, ss_cold 51, ss_hot 55, ff_hot 50 | 211 |
| int1 | 4 | tt 50, ss_cold 50, ss_hot 37, ff_hot 48 | 185 |
| int2 | 4 | tt 40, ss_cold 56, ss_hot 30, ff_hot 38 | 164 |
| decimator_flow | 1 | tt 136 | 136 |
| comparator | 4 | tt 19, ss_cold 18, ss_hot 18, ff_hot 18 | 72 |
| lshift | 4 | tt 5, ss_cold 6, ss_hot 5, ff_hot 6 | 22 |
| decimator | 1 | tt 12 | 12 |
| all testbenches | | | 9989 |

| Fault | Runs | Seconds by run | Sum (s) |
| --- | --- | --- | --- |
| bias_long_resistor | 4 | transfer tt 60, transfer ss_cold 130, transfer ss_hot 121, transfer ff_hot 110 | 421 |
| bias_resistor | 4 | int1 tt 89, int1 ss_cold 48, int1 ss_hot 73, int1 ff_hot 69 | 280 |
| half_tail | 4 | int1 tt 87, int1 ss_cold 46, int1 ss_hot 74, int1 ff_hot 72 | 279 |
| int3_x2_branch | 4 | int3 tt 97, int3 ss_cold 64, int3 ss_hot 58, int3 ff_hot 59 | 278 |
| sinc3_narrow_integrators | 1 | decimator tt 14 | 14 |
| all faults | | | 1271 |

Configuration `int1`

| Testbench | Runs | Seconds by run | Sum (s) |
| --- | --- | --- | --- |
| ota1 | 3 | tt 1, ss_hot 0, ff_hot 1 | 1 |
| all testbenches | | | 1 |

| Fault | Runs | Seconds by run | Sum (s) |
| --- | --- | --- | --- |
| open_unit | 0 | none | 0 |
| all faults | | | 0 |

Sum of every testbench and fault run: 11262 s

## Commit 380786d

CI's script on a clean clone of commit 380786d (the same testbenches as
aee0a55, with its records in the documents), beside ../shared, with an empty
HOME and CI=true, on 2026-12-25: it exited 0 after 1521 s
(25.4 minutes) on eight cores, and its testbench and fault runs
add up to 10130 s, against 35 minutes and 12,000 s with the cascade's parts.

Configuration `iglisma`

| Testbench | Runs | Seconds by run | Sum (s) |
| --- | --- | --- | --- |
| swing | 4 | tt 484, ss_cold 488, ss_hot 467, ff_hot 500 | 1940 |
| dcgain | 4 | tt 381, ss_cold 391, ss_hot 361, ff_hot 387 | 1519 |
| agreement | 4 | tt 235, ss_cold 237, ss_hot 209, ff_hot 235 | 915 |
| cascade | 4 | tt 219, ss_cold 231, ss_hot 206, ff_hot 217 | 874 |
| overload | 2 | tt 422, ss_cold 430 | 852 |
| ramp | 1 | tt 588 | 588 |
| model | 4 | tt 114, ss_cold 117, ss_hot 92, ff_hot 110 | 433 |
| offset | 30 | 8 to 12 over 30 runs | 274 |
| transfer | 4 | tt 57, ss_cold 65, ss_hot 48, ff_hot 61 | 230 |
| int1 | 4 | tt 54, ss_cold 59, ss_hot 39, ff_hot 48 | 200 |
| int3 | 4 | tt 54, ss_cold 52, ss_hot 48, ff_hot 41 | 195 |
| int2 | 4 | tt 38, ss_cold 48, ss_hot 27, ff_hot 36 | 149 |
| clkgen | 4 | tt 36, ss_cold 38, ss_hot 34, ff_hot 38 | 146 |
| power | 1 | tt 135 | 135 |
| decimator_flow | 1 | tt 130 | 130 |
| comparator | 4 | tt 18, ss_cold 18, ss_hot 18, ff_hot 18 | 72 |
| lshift | 4 | tt 5, ss_cold 7, ss_hot 6, ff_hot 6 | 24 |
| decimator | 1 | tt 12 | 12 |
| all testbenches | | | 8686 |

| Fault | Runs | Seconds by run | Sum (s) |
| --- | --- | --- | --- |
| bias_long_resistor | 4 | transfer tt 145, transfer ss_cold 77, transfer ss_hot 123, transfer ff_hot 116 | 461 |
| bias_resistor | 4 | int1 tt 105, int1 ss_cold 48, int1 ss_hot 106, int1 ff_hot 91 | 350 |
| half_tail | 4 | int1 tt 94, int1 ss_cold 54, int1 ss_hot 85, int1 ff_hot 92 | 325 |
| int3_x2_branch | 4 | int3 tt 94, int3 ss_cold 57, int3 ss_hot 73, int3 ff_hot 69 | 293 |
| sinc3_narrow_integrators | 1 | decimator tt 13 | 13 |
| all faults | | | 1442 |

Configuration `int1`

| Testbench | Runs | Seconds by run | Sum (s) |
| --- | --- | --- | --- |
| ota1 | 3 | tt 1, ss_hot 0, ff_hot 1 | 2 |
| all testbenches | | | 2 |

| Fault | Runs | Seconds by run | Sum (s) |
| --- | --- | --- | --- |
| open_unit | 0 | none | 0 |
| all faults | | | 0 |

Sum of every testbench and fault run: 10130 s

## With the cascade's first parts

CI's script on a clean clone of commit aee0a55, on 2026-12-25, the same way,
with the int3 testbench, the cascade model testbench and the stage-2 fault
added to the single loop's. It exited 0 after 1607 s (26.8 minutes), and its
runs add up to 10,623 s, inside the 12,000 s that the cascade is allowed.
The stage-2 fault first ran on the cascade testbench and took 1388 s of a
run on commit ec4526a (2130 s of wall time); on the int3 testbench's ratio
row it takes 327 s.

Configuration `iglisma`

| Testbench | Runs | Seconds by run | Sum (s) |
| --- | --- | --- | --- |
| swing | 4 | tt 502, ss_cold 525, ss_hot 492, ff_hot 546 | 2066 |
| dcgain | 4 | tt 386, ss_cold 416, ss_hot 363, ff_hot 424 | 1589 |
| agreement | 4 | tt 250, ss_cold 268, ss_hot 241, ff_hot 272 | 1032 |
| cascade | 4 | tt 216, ss_cold 236, ss_hot 210, ff_hot 220 | 882 |
| overload | 2 | tt 438, ss_cold 422 | 860 |
| ramp | 1 | tt 642 | 642 |
| model | 4 | tt 133, ss_cold 136, ss_hot 104, ff_hot 127 | 500 |
| offset | 30 | 7 to 12 over 30 runs | 260 |
| transfer | 4 | tt 59, ss_cold 73, ss_hot 48, ff_hot 60 | 240 |
| int3 | 4 | tt 51, ss_cold 52, ss_hot 47, ff_hot 51 | 200 |
| int1 | 4 | tt 47, ss_cold 48, ss_hot 36, ff_hot 45 | 175 |
| power | 1 | tt 153 | 153 |
| clkgen | 4 | tt 37, ss_cold 38, ss_hot 38, ff_hot 38 | 151 |
| decimator_flow | 1 | tt 139 | 139 |
| int2 | 4 | tt 33, ss_cold 37, ss_hot 24, ff_hot 30 | 123 |
| comparator | 4 | tt 18, ss_cold 18, ss_hot 19, ff_hot 18 | 74 |
| lshift | 4 | tt 5, ss_cold 6, ss_hot 5, ff_hot 8 | 24 |
| decimator | 1 | tt 13 | 13 |
| all testbenches | | | 9123 |

| Fault | Runs | Seconds by run | Sum (s) |
| --- | --- | --- | --- |
| bias_long_resistor | 4 | transfer tt 149, transfer ss_cold 81, transfer ss_hot 138, transfer ff_hot 139 | 506 |
| bias_resistor | 4 | int1 tt 46, int1 ss_cold 96, int1 ss_hot 88, int1 ff_hot 87 | 317 |
| half_tail | 4 | int1 tt 51, int1 ss_cold 106, int1 ss_hot 89, int1 ff_hot 85 | 331 |
| int3_x2_branch | 4 | int3 tt 46, int3 ss_cold 113, int3 ss_hot 99, int3 ff_hot 68 | 327 |
| sinc3_narrow_integrators | 1 | decimator tt 16 | 16 |
| all faults | | | 1498 |

Configuration `int1`

| Testbench | Runs | Seconds by run | Sum (s) |
| --- | --- | --- | --- |
| ota1 | 3 | tt 1, ss_hot 0, ff_hot 1 | 2 |
| all testbenches | | | 2 |

| Fault | Runs | Seconds by run | Sum (s) |
| --- | --- | --- | --- |
| open_unit | 0 | none | 0 |
| all faults | | | 0 |

Sum of every testbench and fault run: 10623 s

## What changed in the second step

| Change | Where | Time, before and after |
| --- | --- | --- |
| int1_ota and int1_sc come from `ip/layout/extract.py`: Magic's extraction with the same capacitance, each transistor's parallel fingers written as one device of ng fingers (180 transistor models for int1 become 47) | every testbench that holds int1 | a whole-modulator cycle about 40% cheaper; the int1 testbench 90 to 105 s to 33 to 44 s |
| the loop model runs in Verilator, with the same bits as in Icarus | model, transfer, agreement | the model's own time at a corner 270 s to about 15 s |
| the output-range search steps 300 mV until the gain has fallen, then 100 mV over the last coarse step | inside model, transfer, agreement | 50 to 60 s to about 10 s |
| the clock generator's drivers lose their cross-coupled pairs (24 transistors) | every testbench with the clock generator | a whole-modulator cycle about 13% cheaper |
| VDD gets 100 pF behind 1 Ohm in the whole-modulator harness | whole-modulator records | about 4% dearer; it keeps the records at ss_cold and tt from stopping on a too-small time step |

With these, swing took 452 to 496 s a corner in place of 900 to 964, dcgain
352 to 388 in place of 753 to 781, ramp 647 in place of 1120, and the model
testbench 99 to 131 in place of 395 to 474. The faults, each of which reruns
the int1 or transfer testbench at four corners, took 582 s in place of 1615.
The design notes give each change its reasons (`doc/design-notes.md`: First
integrator layout, Clock generator, Whole modulator, Loop model).

## First step, commit 8b2b6f3

CI's script on a clean clone of commit 8b2b6f3, beside ../shared, with an empty
HOME and CI=true, on the eight cores of the development machine on 2026-12-24
with nothing else running:

    HOME=$(mktemp -d) CI=true bash .ci/run

It exited 0 after 2952 s (49.2 minutes). `signoff/iglisma.toml` ended
`SIGNOFF OPEN` (model_sndr and the half_tail listed miss) after 2326 s of rows
and 431 s of faults, and `signoff/int1.toml` ended `SIGNOFF PASS`. The Python
install, the tests and the layout script took under four minutes together.

Configuration `iglisma`

| Testbench | Runs | Seconds by run | Sum (s) |
| --- | --- | --- | --- |
| swing | 4 | tt 964, ss_cold 900, ss_hot 909, ff_hot 934 | 3708 |
| dcgain | 4 | tt 775, ss_cold 758, ss_hot 753, ff_hot 781 | 3067 |
| agreement | 4 | tt 451, ss_cold 451, ss_hot 390, ff_hot 544 | 1836 |
| model | 4 | tt 449, ss_cold 447, ss_hot 395, ff_hot 474 | 1765 |
| overload | 2 | tt 866, ss_cold 811 | 1677 |
| ramp | 1 | tt 1120 | 1120 |
| offset | 30 | 15 to 24 over 30 runs | 582 |
| transfer | 4 | tt 155, ss_cold 150, ss_hot 103, ff_hot 170 | 577 |
| int1 | 4 | tt 99, ss_cold 105, ss_hot 90, ff_hot 100 | 394 |
| power | 1 | tt 230 | 230 |
| clkgen | 4 | tt 49, ss_cold 51, ss_hot 45, ff_hot 52 | 196 |
| int2 | 4 | tt 41, ss_cold 46, ss_hot 31, ff_hot 47 | 164 |
| decimator_flow | 1 | tt 149 | 149 |
| comparator | 4 | tt 22, ss_cold 23, ss_hot 21, ff_hot 22 | 88 |
| lshift | 4 | tt 8, ss_cold 8, ss_hot 6, ff_hot 6 | 28 |
| decimator | 1 | tt 3 | 3 |
| all testbenches | | | 15586 |

| Fault | Runs | Seconds by run | Sum (s) |
| --- | --- | --- | --- |
| bias_long_resistor | 4 | transfer tt 151, transfer ss_cold 214, transfer ss_hot 144, transfer ff_hot 212 | 720 |
| bias_resistor | 4 | int1 tt 119, int1 ss_cold 117, int1 ss_hot 82, int1 ff_hot 124 | 442 |
| half_tail | 4 | int1 tt 107, int1 ss_cold 124, int1 ss_hot 93, int1 ff_hot 125 | 449 |
| sinc3_narrow_integrators | 1 | decimator tt 4 | 4 |
| all faults | | | 1615 |

Configuration `int1`

| Testbench | Runs | Seconds by run | Sum (s) |
| --- | --- | --- | --- |
| ota1 | 3 | tt 5, ss_hot 3, ff_hot 5 | 14 |
| all testbenches | | | 14 |

| Fault | Runs | Seconds by run | Sum (s) |
| --- | --- | --- | --- |
| open_unit | 0 | none | 0 |
| all faults | | | 0 |

Sum of every testbench and fault run: 17215 s

The whole-modulator records (swing, dcgain, overload, ramp, power and the
agreement testbench's 121-cycle record, 1235 s) take 11,037 s of the 17,215 s.

## Before

`signoff run signoff/iglisma.toml` on a clone of commit 679309b, which holds
the same testbenches as the CI runs recorded earlier, on 2026-12-24. Other
simulator runs shared the machine with it, about twelve processes on eight
cores, so its runs took about 1.3 to 1.5 times as long as in a clean CI run. Its
model, transfer, agreement and decimator testbenches stopped at once on a
Python package that was not installed, so they are left out of its table, and
the three model testbenches were run again at the four corners by `signoff sim
signoff/iglisma.toml model transfer agreement -j 4` on the same clone.

Configuration `iglisma`

| Testbench | Runs | Seconds by run | Sum (s) |
| --- | --- | --- | --- |
| swing | 4 | tt 1822, ss_cold 1786, ss_hot 1778, ff_hot 1995 | 7381 |
| dcgain | 4 | tt 1301, ss_cold 1296, ss_hot 1290, ff_hot 1390 | 5277 |
| offset | 30 | 103 to 135 over 30 runs | 3506 |
| overload | 2 | tt 1355, ss_cold 1384 | 2740 |
| int1 | 4 | tt 563, ss_cold 688, ss_hot 487, ff_hot 565 | 2302 |
| ramp | 1 | tt 1964 | 1964 |
| int2 | 4 | tt 239, ss_cold 272, ss_hot 222, ff_hot 250 | 984 |
| power | 1 | tt 613 | 613 |
| clkgen | 4 | tt 86, ss_cold 75, ss_hot 61, ff_hot 75 | 298 |
| decimator_flow | 1 | tt 184 | 184 |
| comparator | 4 | tt 30, ss_cold 40, ss_hot 30, ff_hot 39 | 138 |
| lshift | 4 | tt 10, ss_cold 8, ss_hot 11, ff_hot 11 | 40 |
| all testbenches | | | 25427 |

| Fault | Runs | Seconds by run | Sum (s) |
| --- | --- | --- | --- |
| bias_long_resistor | 4 | transfer tt 442, transfer ss_cold 708, transfer ss_hot 584, transfer ff_hot 604 | 2338 |
| bias_resistor | 4 | int1 tt 363, int1 ss_cold 454, int1 ss_hot 553, int1 ff_hot 590 | 1960 |
| half_tail | 4 | int1 tt 323, int1 ss_cold 452, int1 ss_hot 494, int1 ff_hot 550 | 1819 |
| sinc3_narrow_integrators | 1 | decimator tt 4 | 4 |
| all faults | | | 6121 |

Configuration `iglisma`, model, transfer and agreement testbenches by `signoff sim`

| Testbench | Runs | Seconds by run | Sum (s) |
| --- | --- | --- | --- |
| model | 4 | tt 1286, ss_cold 1394, ss_hot 1134, ff_hot 1332 | 5146 |
| agreement | 4 | tt 1136, ss_cold 1247, ss_hot 1013, ff_hot 1186 | 4582 |
| transfer | 4 | tt 669, ss_cold 789, ss_hot 553, ff_hot 790 | 2801 |
| all testbenches | | | 12529 |

Sum of every testbench and fault run: 44076 s

The clean-clone CI runs of the same testbenches took 3910 s (commit 0f5f187)
and 4484 s (commit 3bac260) of wall time; their run-time sums were not taken.

## What changed in the first step

| Testbench | Change | Time a run, before and after |
| --- | --- | --- |
| int1 | one extracted copy in place of two, one transient that holds phase 2 and then phase 1, reltol 1e-3 for the transient and 1e-4 for the operating points, each operating point started with gmin stepping | 490 to 690 s to 90 to 105 s |
| int2 | the same | 220 to 270 s to 31 to 47 s |
| offset | an operating point with CMC tied, then six clock periods, in place of 2 us from a supply ramp | 103 to 135 s to 15 to 24 s |
| range (inside model, transfer, agreement) | no operating point apart from the AC and noise analyses | 40 to 190 s to 50 to 60 s |
| swing | 20 start-up cycles in place of 100, reltol 2e-3 | 1780 to 2000 s to 900 to 960 s |
| dcgain | 20 start-up cycles in place of 60 and 40 fewer before the step, reltol 2e-3 | 1290 to 1390 s to 750 to 780 s |
| overload | 20 cycles before the overload in place of 40 and 240 after it in place of 250, reltol 2e-3 | 1360 to 1380 s to 810 to 870 s |
| ramp, power | 20 start-up cycles, power averaged over one signal period (80 cycles), reltol 2e-3 | 1960 and 610 s to 1120 and 230 s |
| model, transfer, agreement | the block testbenches above | 1130 to 1390, 550 to 790 and 1010 to 1250 s to 395 to 475, 100 to 170 and 390 to 545 s |

The integrator testbenches spent most of their time in the transient of two
extracted copies and in operating points that ran 500 Newton iterations from
zero before gmin stepping found them. The whole-modulator records cost about
1000 Newton iterations of 440 transistors a clock cycle, and 85% of the time
goes into the device evaluations, so only fewer cycles and fewer iterations
help. The tolerance of the records was chosen on a DC record at ff_hot,
fitted with `python3 -m measure.coefficients` against the same record at
reltol 1e-5 (`doc/design-notes.md`, Whole modulator).

## Figures before and after

The before figures are those of the run under Before (with the three model
testbenches from their `signoff sim` run), the after figures those of the CI
run on 4842c83. int1_ota and int1_sc are extracted in both.

Before figures from `signoff run on 679309b`, after figures from `CI on 4842c83`.

| Row | Figure | Limit | Corner | Before | After | Change | Unit |
|---|---|---|---|---|---|---|---|
| ota1_gain | int1.gain_db | >= 60 | tt | 76.56 | 76.56 | +0.0 % | dB |
| ota1_gain | int1.gain_db | >= 60 | ss_cold | 76.64 | 76.63 | -0.0 % | dB |
| ota1_gain | int1.gain_db | >= 60 | ss_hot | 74.79 | 74.78 | -0.0 % | dB |
| ota1_gain | int1.gain_db | >= 60 | ff_hot | 75.19 | 75.19 | +0.0 % | dB |
| ota1_gain_stretch | int1.gain_db | >= 70 | tt | 76.56 | 76.56 | +0.0 % | dB |
| ota1_gain_stretch | int1.gain_db | >= 70 | ss_cold | 76.64 | 76.63 | -0.0 % | dB |
| ota1_gain_stretch | int1.gain_db | >= 70 | ss_hot | 74.79 | 74.78 | -0.0 % | dB |
| ota1_gain_stretch | int1.gain_db | >= 70 | ff_hot | 75.19 | 75.19 | +0.0 % | dB |
| int1_pole | int1.pole_mhz | >= 80 | tt | 166.7 | 166.5 | -0.1 % | MHz |
| int1_pole | int1.pole_mhz | >= 80 | ss_cold | 167.9 | 167.7 | -0.1 % | MHz |
| int1_pole | int1.pole_mhz | >= 80 | ss_hot | 144 | 143.9 | -0.1 % | MHz |
| int1_pole | int1.pole_mhz | >= 80 | ff_hot | 162.7 | 162.5 | -0.1 % | MHz |
| int1_slew | int1.slew_v_per_us | >= 102 | tt | 200.6 | 201.5 | +0.4 % | V/us |
| int1_slew | int1.slew_v_per_us | >= 102 | ss_cold | 188 | 189.1 | +0.6 % | V/us |
| int1_slew | int1.slew_v_per_us | >= 102 | ss_hot | 175.4 | 178.4 | +1.7 % | V/us |
| int1_slew | int1.slew_v_per_us | >= 102 | ff_hot | 207.4 | 210.9 | +1.7 % | V/us |
| int1_switch_rc | int1.rc_mhz | >= 80 | tt | 979.1 | 977.8 | -0.1 % | MHz |
| int1_switch_rc | int1.rc_mhz | >= 80 | ss_cold | 691.1 | 689.5 | -0.2 % | MHz |
| int1_switch_rc | int1.rc_mhz | >= 80 | ss_hot | 566.4 | 565 | -0.3 % | MHz |
| int1_switch_rc | int1.rc_mhz | >= 80 | ff_hot | 1182 | 1181 | -0.1 % | MHz |
| int1_pm | int1.pm_deg | >= 60 | tt | 84.13 | 83.64 | -0.6 % | deg |
| int1_pm | int1.pm_deg | >= 60 | ss_cold | 87.14 | 86.63 | -0.6 % | deg |
| int1_pm | int1.pm_deg | >= 60 | ss_hot | 88.15 | 87.75 | -0.5 % | deg |
| int1_pm | int1.pm_deg | >= 60 | ff_hot | 82.5 | 82.02 | -0.6 % | deg |
| int1_cm_pm | int1.cm_pm_deg | >= 45 | tt | 92.02 | 99.79 | +8.4 % (over a tenth of the margin) | deg |
| int1_cm_pm | int1.cm_pm_deg | >= 45 | ss_cold | 91.25 | 98.18 | +7.6 % (over a tenth of the margin) | deg |
| int1_cm_pm | int1.cm_pm_deg | >= 45 | ss_hot | 91.59 | 98.67 | +7.7 % (over a tenth of the margin) | deg |
| int1_cm_pm | int1.cm_pm_deg | >= 45 | ff_hot | 93.29 | 101.5 | +8.8 % (over a tenth of the margin) | deg |
| offset | offset.offset_mv | >= -8 <= 8 (3sigma, 30 samples) | tt | -3.768 to 3.775 | -4.423 to 4.15 |  (over a tenth of the margin) | mV |
| int2_pm | int2.pm_deg | >= 60 | tt | 92.71 | 92.7 | -0.0 % | deg |
| int2_pm | int2.pm_deg | >= 60 | ss_cold | 97.03 | 97 | -0.0 % | deg |
| int2_pm | int2.pm_deg | >= 60 | ss_hot | 98.36 | 98.34 | -0.0 % | deg |
| int2_pm | int2.pm_deg | >= 60 | ff_hot | 90.74 | 90.73 | -0.0 % | deg |
| int2_cm_pm | int2.cm_pm_deg | >= 45 | tt | 90.91 | 89.02 | -2.1 % | deg |
| int2_cm_pm | int2.cm_pm_deg | >= 45 | ss_cold | 92.36 | 91.03 | -1.4 % | deg |
| int2_cm_pm | int2.cm_pm_deg | >= 45 | ss_hot | 92.78 | 90.19 | -2.8 % | deg |
| int2_cm_pm | int2.cm_pm_deg | >= 45 | ff_hot | 90.59 | 87.68 | -3.2 % | deg |
| swing_int1 | swing.int1_peak_v | <= 1 | tt | 0.7818 | 0.7816 | -0.0 % | V |
| swing_int1 | swing.int1_peak_v | <= 1 | ss_cold | 0.7187 | 0.7354 | +2.3 % | V |
| swing_int1 | swing.int1_peak_v | <= 1 | ss_hot | 0.7632 | 0.7602 | -0.4 % | V |
| swing_int1 | swing.int1_peak_v | <= 1 | ff_hot | 0.7602 | 0.8335 | +9.6 % (over a tenth of the margin) | V |
| swing_int2 | swing.int2_peak_v | <= 1 | tt | 0.4563 | 0.452 | -0.9 % | V |
| swing_int2 | swing.int2_peak_v | <= 1 | ss_cold | 0.3956 | 0.4052 | +2.4 % | V |
| swing_int2 | swing.int2_peak_v | <= 1 | ss_hot | 0.4648 | 0.4615 | -0.7 % | V |
| swing_int2 | swing.int2_peak_v | <= 1 | ff_hot | 0.4375 | 0.5977 | +36.6 % (over a tenth of the margin) | V |
| gain_error | dcgain.gain_error_pct | >= -2 <= 2 | tt | 0.3047 | 0.4094 | +34.3 % | % |
| gain_error | dcgain.gain_error_pct | >= -2 <= 2 | ss_cold | -0.009234 | 0.2001 | -2266.7 % (over a tenth of the margin) | % |
| gain_error | dcgain.gain_error_pct | >= -2 <= 2 | ss_hot | 0.1477 | 0.09541 | -35.4 % | % |
| gain_error | dcgain.gain_error_pct | >= -2 <= 2 | ff_hot | 0.671 | 0.514 | -23.4 % (over a tenth of the margin) | % |
| transfer | ramp.inl_pct_fs | <= 1 | tt | 0.4032 | 0.4217 | +4.6 % | % FS |
| power | power.power_mw | <= 8 | tt | 5.903 | 5.906 | +0.1 % | mW |
| model_sndr | model.sndr_db | >= 60 | tt | 59.84 | 59.95 | +0.2 % (over a tenth of the margin) | dB |
| model_sndr | model.sndr_db | >= 60 | ss_cold | 60.08 | 59.78 | -0.5 % (over a tenth of the margin) | dB |
| model_sndr | model.sndr_db | >= 60 | ss_hot | 59.85 | 59.91 | +0.1 % (over a tenth of the margin) | dB |
| model_sndr | model.sndr_db | >= 60 | ff_hot | 59.98 | 59.96 | -0.0 % (over a tenth of the margin) | dB |
| model_sndr_stretch | model.sndr_db | >= 64 | tt | 59.84 | 59.95 | +0.2 % | dB |
| model_sndr_stretch | model.sndr_db | >= 64 | ss_cold | 60.08 | 59.78 | -0.5 % | dB |
| model_sndr_stretch | model.sndr_db | >= 64 | ss_hot | 59.85 | 59.91 | +0.1 % | dB |
| model_sndr_stretch | model.sndr_db | >= 64 | ff_hot | 59.98 | 59.96 | -0.0 % | dB |
| model_gain_error | model.gain_error_pct | >= -2 <= 2 | tt | -0.0099 | 0.2334 | -2457.6 % (over a tenth of the margin) | % |
| model_gain_error | model.gain_error_pct | >= -2 <= 2 | ss_cold | -0.0099 | 0.0385 | -488.9 % | % |
| model_gain_error | model.gain_error_pct | >= -2 <= 2 | ss_hot | -0.0123 | 0.0193 | -256.9 % | % |
| model_gain_error | model.gain_error_pct | >= -2 <= 2 | ff_hot | -0.0116 | 0.4872 | -4300.0 % (over a tenth of the margin) | % |
| model_agreement | agreement.int1_peak_err_pct | <= 10 | tt | 1.48 | 0.789 | -46.7 % | % |
| model_agreement | agreement.int1_peak_err_pct | <= 10 | ss_cold | 0.8112 | 0.6074 | -25.1 % | % |
| model_agreement | agreement.int1_peak_err_pct | <= 10 | ss_hot | 0.3003 | 0.2156 | -28.2 % | % |
| model_agreement | agreement.int1_peak_err_pct | <= 10 | ff_hot | 1.266 | 0.8497 | -32.9 % | % |
| unity_clipping | model.unity_clip_count | >= 1 | tt | 9373 | 7376 | -21.3 % (over a tenth of the margin) | cycles |
| unity_clipping | model.unity_clip_count | >= 1 | ss_cold | 6557 | 6555 | -0.0 % | cycles |
| unity_clipping | model.unity_clip_count | >= 1 | ss_hot | 1.229e+04 | 1.229e+04 | +0.0 % | cycles |
| unity_clipping | model.unity_clip_count | >= 1 | ff_hot | 9346 | 7878 | -15.7 % (over a tenth of the margin) | cycles |
| unity_sndr_drop | model.unity_sndr_drop_db | >= 3 | tt | 24.69 | 24.76 | +0.3 % | dB |
| unity_sndr_drop | model.unity_sndr_drop_db | >= 3 | ss_cold | 36.6 | 36.73 | +0.4 % | dB |
| unity_sndr_drop | model.unity_sndr_drop_db | >= 3 | ss_hot | 40.6 | 40.41 | -0.5 % | dB |
| unity_sndr_drop | model.unity_sndr_drop_db | >= 3 | ff_hot | 24.69 | 24.78 | +0.4 % | dB |
| decimator_route | decimator_flow.violations | <= 0 | tt | 0 | 0 |  | markers |
| decimator_setup | decimator_flow.setup_slack_ns | >= 0 | tt | 9.635 | 9.635 | +0.0 % | ns |
| decimator_hold | decimator_flow.hold_slack_ns | >= 0 | tt | 0.113 | 0.113 | +0.0 % | ns |
| int1_pm_p1 | int1.pm_p1_deg | >= 45 | tt | 81.99 | 81.44 | -0.7 % | deg |
| int1_pm_p1 | int1.pm_p1_deg | >= 45 | ss_cold | 86.03 | 85.46 | -0.7 % | deg |
| int1_pm_p1 | int1.pm_p1_deg | >= 45 | ss_hot | 86.99 | 86.52 | -0.5 % | deg |
| int1_pm_p1 | int1.pm_p1_deg | >= 45 | ff_hot | 79.8 | 79.24 | -0.7 % | deg |
| int1_cm_pm_p1 | int1.cm_pm_p1_deg | >= 45 | tt | 97.04 | 106.3 | +9.6 % (over a tenth of the margin) | deg |
| int1_cm_pm_p1 | int1.cm_pm_p1_deg | >= 45 | ss_cold | 96.41 | 105.5 | +9.4 % (over a tenth of the margin) | deg |
| int1_cm_pm_p1 | int1.cm_pm_p1_deg | >= 45 | ss_hot | 96.98 | 105.7 | +9.0 % (over a tenth of the margin) | deg |
| int1_cm_pm_p1 | int1.cm_pm_p1_deg | >= 45 | ff_hot | 98.7 | 106.5 | +7.9 % (over a tenth of the margin) | deg |
| int2_pm_p1 | int2.pm_p1_deg | >= 45 | tt | 70.33 | 70.36 | +0.0 % | deg |
| int2_pm_p1 | int2.pm_p1_deg | >= 45 | ss_cold | 70.64 | 70.66 | +0.0 % | deg |
| int2_pm_p1 | int2.pm_p1_deg | >= 45 | ss_hot | 70.92 | 70.93 | +0.0 % | deg |
| int2_pm_p1 | int2.pm_p1_deg | >= 45 | ff_hot | 70.02 | 70.05 | +0.0 % | deg |
| int2_cm_pm_p1 | int2.cm_pm_p1_deg | >= 45 | tt | 80.89 | 84.21 | +4.1 % | deg |
| int2_cm_pm_p1 | int2.cm_pm_p1_deg | >= 45 | ss_cold | 79.74 | 82.39 | +3.3 % | deg |
| int2_cm_pm_p1 | int2.cm_pm_p1_deg | >= 45 | ss_hot | 80.79 | 83.84 | +3.8 % | deg |
| int2_cm_pm_p1 | int2.cm_pm_p1_deg | >= 45 | ff_hot | 82.69 | 87.05 | +5.3 % (over a tenth of the margin) | deg |
| overload_recovery | overload.recovery_cycles | <= 200 | tt | 128 | 128 | +0.0 % | cycles |
| overload_recovery | overload.recovery_cycles | <= 200 | ss_cold | 122 | 106 | -13.1 % (over a tenth of the margin) | cycles |
| model_transfer | transfer.fraction_error | <= 0.001 | tt | 0.0001336 | 0.0001474 | +10.3 % |  |
| model_transfer | transfer.fraction_error | <= 0.001 | ss_cold | 0.0001604 | 0.0002043 | +27.4 % |  |
| model_transfer | transfer.fraction_error | <= 0.001 | ss_hot | 0.0001511 | 0.0001799 | +19.1 % |  |
| model_transfer | transfer.fraction_error | <= 0.001 | ff_hot | 0.0002473 | 0.00019 | -23.2 % |  |
| clock_nonoverlap | clkgen.nonoverlap_ns | >= 0.8 <= 3 | tt | 1.51 | 1.503 | -0.5 % | ns |
| clock_nonoverlap | clkgen.nonoverlap_ns | >= 0.8 <= 3 | ss_cold | 1.633 | 1.625 | -0.5 % | ns |
| clock_nonoverlap | clkgen.nonoverlap_ns | >= 0.8 <= 3 | ss_hot | 2.113 | 2.103 | -0.5 % | ns |
| clock_nonoverlap | clkgen.nonoverlap_ns | >= 0.8 <= 3 | ff_hot | 1.477 | 1.471 | -0.4 % | ns |
| comparator_delay | comparator.delay_ns | <= 6 | tt | 1.439 | 1.439 | +0.0 % | ns |
| comparator_delay | comparator.delay_ns | <= 6 | ss_cold | 1.595 | 1.595 | +0.0 % | ns |
| comparator_delay | comparator.delay_ns | <= 6 | ss_hot | 2.033 | 2.033 | +0.0 % | ns |
| comparator_delay | comparator.delay_ns | <= 6 | ff_hot | 1.38 | 1.38 | +0.0 % | ns |
| shifter_capture | lshift.capture_errors | <= 0 | tt | 0 | 0 |  | bits |
| shifter_capture | lshift.capture_errors | <= 0 | ss_cold | 0 | 0 |  | bits |
| shifter_capture | lshift.capture_errors | <= 0 | ss_hot | 0 | 0 |  | bits |
| shifter_capture | lshift.capture_errors | <= 0 | ff_hot | 0 | 0 |  | bits |
| shifter_setup | lshift.setup_ns | >= 0 | tt | 12.87 | 12.87 | +0.0 % | ns |
| shifter_setup | lshift.setup_ns | >= 0 | ss_cold | 12.83 | 12.83 | +0.0 % | ns |
| shifter_setup | lshift.setup_ns | >= 0 | ss_hot | 12.78 | 12.78 | +0.0 % | ns |
| shifter_setup | lshift.setup_ns | >= 0 | ff_hot | 12.87 | 12.87 | +0.0 % | ns |
| shifter_hold | lshift.hold_ns | >= 0 | tt | 25.53 | 25.53 | +0.0 % | ns |
| shifter_hold | lshift.hold_ns | >= 0 | ss_cold | 25.31 | 25.31 | +0.0 % | ns |
| shifter_hold | lshift.hold_ns | >= 0 | ss_hot | 25.3 | 25.3 | +0.0 % | ns |
| shifter_hold | lshift.hold_ns | >= 0 | ff_hot | 25.59 | 25.59 | +0.0 % | ns |
| shifter_thin_gate | lshift.thin_gate_excess_v | <= 0.1 | tt | 0.02861 | 0.02861 | +0.0 % | V |
| shifter_thin_gate | lshift.thin_gate_excess_v | <= 0.1 | ss_cold | 0.03684 | 0.03684 | +0.0 % | V |
| shifter_thin_gate | lshift.thin_gate_excess_v | <= 0.1 | ss_hot | 0.02544 | 0.02544 | +0.0 % | V |
| shifter_thin_gate | lshift.thin_gate_excess_v | <= 0.1 | ff_hot | 0.03621 | 0.03621 | +0.0 % | V |

Measured in one run only: decimator_bench at tt, decimator_reset at tt.

Moved by more than a tenth of the margin: int1_cm_pm at tt, int1_cm_pm at ss_cold, int1_cm_pm at ss_hot, int1_cm_pm at ff_hot, offset at tt, swing_int1 at ff_hot, swing_int2 at ff_hot, gain_error at ss_cold, gain_error at ff_hot, model_sndr at tt, model_sndr at ss_cold, model_sndr at ss_hot, model_sndr at ff_hot, model_gain_error at tt, model_gain_error at ff_hot, unity_clipping at tt, unity_clipping at ff_hot, int1_cm_pm_p1 at tt, int1_cm_pm_p1 at ss_cold, int1_cm_pm_p1 at ss_hot, int1_cm_pm_p1 at ff_hot, int2_cm_pm_p1 at ff_hot, overload_recovery at ss_cold.

Each move past a tenth of its margin has its run:

- int1_cm_pm, int1_cm_pm_p1 and int2_cm_pm_p1: the second copy of each
  integrator and its load hung on the same bias lines. The new int1
  testbench with an idle copy of int1 and int2 added back on the bias reads
  92.01 and 97.06 deg at tt, the old figures (92.02 and 97.04). The modulator
  has one int1 and one int2 on the bias, as the testbenches now have. int2's
  testbench lost its second copy the same way; no idle-copy run was made for
  it.
- offset: the kit draws one length and one width deviation for each device.
  Magic's netlist had ten fingers of the input pair as ten devices, so ten
  draws averaged part of it away; the merged device takes one draw, as the
  schematic's device with ng fingers does. The schematic itself read -4.41
  to 4.42 mV (`doc/runs/int1-extracted.md`), the same as the merged
  netlist's -4.42 to 4.15 mV. The row's limit is 8 mV.
- swing_int1 and swing_int2: the peak over four signal periods of a chaotic
  loop depends on where the window starts. The old ff_hot record itself, read
  from cycle 20 and from cycle 100, gives 0.805 and 0.760 V for x1 and 0.509
  and 0.438 V for x2. Every value of the CI run on 4842c83 lies under the
  model's long-run peaks at the same corner in that run (0.839 to 0.843 V
  for x1, 0.600 to 0.611 V for x2), which is what the row guards.
- gain_error at ff_hot (0.67% before, 0.72% on 8b2b6f3, 0.51% now) and at
  ss_cold (-0.01%, 0.10%, 0.20%): the fit of the first integrator's terms to
  a DC record at ff_hot (`make gain-error`, 2026-12-25), which reads the gain
  error without the sinc2 decode's scatter, gives 0.35% on 4842c83 and 0.43%
  with the clock generator of 8b2b6f3, so the clock drivers' larger skew
  takes about 0.08% off it and the rest of the move lies within the decode's
  scatter of about 0.15% (`doc/runs/gain-error.md`, After the CI-time
  changes). The ss_cold move lies within that scatter too; no separate run
  was made for it.
- model_gain_error, model_agreement, unity_clipping and model_sndr: the model
  carries the phase 1 kick since 8b2b6f3 (`doc/runs/gain-error.md`). Its gain
  error follows the transistors' (0.23% against 0.41% at tt, 0.49% against
  0.51% at ff_hot, where the sinc2 decode of 115 decisions scatters by about
  0.15%), and the replay of the transistors' DOUT agrees better. model_sndr
  sits within 0.25 dB of its row, so any change of the chaotic loop moves it
  past a tenth of that margin. The ideal loop's eight-tone figure scatters by
  0.45 dB over noise seeds (`model_seed_spread` in `signoff/pending`). The
  model's bits in Verilator equal those in Icarus
  (`tests/test_model.py::test_simulators_give_the_same_bits`), so its moves
  since 8b2b6f3 come from the block figures of the merged netlist.
- overload_recovery at ss_cold (122 to 106 cycles): the overload record at
  ss_cold run again at reltol 1e-3, on 2026-12-25 with `signoff sim`, also
  recovers in 106 cycles, so the move comes from the shorter stretch at
  -0.5 V (20 cycles in place of 40), which leaves the integrators elsewhere
  when the overload begins, and not from the tolerance. Both figures lie far
  inside the 200-cycle row.

