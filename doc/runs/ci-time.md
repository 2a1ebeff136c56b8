# Where CI's time goes

CI's script was run on a clean clone of commit 0f5f187, with an empty HOME and CI=true, on
the eight cores of the development machine on 2026-12-24, with nothing else running:

    HOME=$(mktemp -d) CI=true bash .ci/run

It took 3910 s (65.2 min) of wall time and exited 0. `signoff/iglisma.toml` ended
`SIGNOFF OPEN` and `signoff/int1.toml` ended `SIGNOFF PASS`. The Python install, the tests
(98 s) and the layout script took under three minutes together. In `signoff/iglisma.toml`
the rows took 2907 s and the four planted faults 891 s, one after the other.
`signoff/int1.toml` took about 25 s: DRC, LVS, extraction, the OTA1 servo and the layout
fault.

The time of a testbench run is the time from its deck (or command) to the end of its log,
summed over its corners or samples. Each ngspice run uses one thread.

| Testbench | Runs | Summed run time | Longest run |
| --- | --- | --- | --- |
| swing | 4 corners | 3850 s | 993 s |
| model | 4 corners | 3070 s | 843 s |
| agreement | 4 corners | 2839 s | 771 s |
| dcgain | 4 corners | 2814 s | 732 s |
| offset | 30 samples at tt | 2092 s | 93 s |
| overload | tt, ss_cold | 1498 s | 766 s |
| transfer | 4 corners | 1486 s | 423 s |
| int1 | 4 corners | 1474 s | 430 s |
| ramp | tt | 1101 s | 1101 s |
| int2 | 4 corners | 675 s | 190 s |
| power | tt | 281 s | 281 s |
| clkgen | 4 corners | 141 s | 37 s |
| decimator_flow | once | 111 s | 111 s |
| comparator | 4 corners | 60 s | 17 s |
| lshift | 4 corners | 19 s | 5 s |
| decimator | once | 2 s | 2 s |

The model, transfer and agreement testbenches each run their own int1 and range
testbenches (the model and agreement ones also the offset testbench, and the model one
int2), so no figure is carried from one testbench to another. The model itself then takes
about three minutes in Icarus.

| Fault | Check time |
| --- | --- |
| bias_long_resistor (transfer testbench, four corners) | 891 s |
| bias_resistor (int1 testbench, four corners) | 673 s |
| half_tail (layout rebuilt, int1 testbench, four corners) | 643 s |
| sinc3_narrow_integrators (decimator testbench) | 4 s |

The run is more than twice the 30-minute aim. The rows need about 21,500 s of ngspice and
Icarus runs, so eight cores need at least 45 minutes for them. The faults run side by
side, and the longest of them sets their time.

A later run on a clean clone of commit 3bac260, which changes only a plot script and the
docs, exited 0 after 4484 s (rows 3377 s, faults 1001 s) with the same figures, while a
plot of its swing record was drawn beside it. An earlier run of the same testbenches, on
commit bb9df6f, took 4749 s (rows 3599 s,
faults 1015 s) while short test and plot runs shared the machine, and gave the same
figures. The model fault used to be checked on the model testbench, where it took 1911 s
of the CI run on commit d46dab4. Since commit bb9df6f it is checked on the shorter
transfer testbench, which holds the model_transfer row.

The CI run on landing commit d4409d6 took 5071 s without the model fault. That run was
estimated at about 70 minutes here, so the CI machine is about 1.2 times slower than this
one, and the run on 0f5f187 should take about 80 minutes there.

Where the time could still be cut: the four whole-modulator records (swing, dcgain,
agreement, overload) take 11 to 17 minutes a corner with the extracted int1, and the int1
testbench runs four times at each corner (once on its own and once in each of the model,
transfer and agreement testbenches).
