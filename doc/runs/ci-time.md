# Where CI's time goes

CI's script was run on a clean clone of commit bb9df6f, with an empty HOME and CI=true, on
the eight cores of the development machine on 2026-12-24, with nothing else running:

    HOME=$(mktemp -d) CI=true bash .ci/run

It took 4749 s (79.2 min) of wall time and exited 0. `signoff/iglisma.toml` ended
`SIGNOFF OPEN` and `signoff/int1.toml` ended `SIGNOFF PASS`. The Python install, the tests
(about 100 s) and the layout script took under three minutes together. In
`signoff/iglisma.toml` the rows took 3599 s and the four planted faults 1015 s, one after
the other. `signoff/int1.toml` took about 25 s: DRC, LVS, extraction, the OTA1 servo and the
layout fault.

The time of a testbench run is the time from its deck (or command) to the end of its log,
summed over its corners or samples. Each ngspice run uses one thread.

| Testbench | Runs | Summed run time | Longest run |
| --- | --- | --- | --- |
| swing | 4 corners | 5046 s | 1292 s |
| model | 4 corners | 3823 s | 1052 s |
| dcgain | 4 corners | 3812 s | 981 s |
| agreement | 4 corners | 3554 s | 940 s |
| offset | 30 samples at tt | 2270 s | 96 s |
| transfer | 4 corners | 1884 s | 533 s |
| overload | tt, ss_cold | 1808 s | 905 s |
| int1 | 4 corners | 1479 s | 441 s |
| ramp | tt | 1367 s | 1367 s |
| int2 | 4 corners | 752 s | 210 s |
| power | tt | 364 s | 364 s |
| clkgen | 4 corners | 182 s | 48 s |
| decimator_flow | once | 131 s | 131 s |
| comparator | 4 corners | 66 s | 18 s |
| lshift | 4 corners | 19 s | 5 s |
| decimator | once | 3 s | 3 s |

The model, transfer and agreement testbenches each run their own int1 and range
testbenches (the model and agreement ones also the offset testbench, and the model one
int2), so no figure is carried from one testbench to another. The model itself then takes
about three minutes in Icarus.

| Fault | Check time |
| --- | --- |
| bias_long_resistor (transfer testbench, four corners) | 1014 s |
| half_tail (layout rebuilt, int1 testbench, four corners) | 738 s |
| bias_resistor (int1 testbench, four corners) | 734 s |
| sinc3_narrow_integrators (decimator testbench) | 4 s |

The run is 2.6 times the 30-minute aim. The rows need about 26,600 s of ngspice and Icarus
runs, so eight cores need at least 55 minutes for them. The faults run side by side, and
the longest of them sets their time.

The model fault used to be checked on the model testbench, where it took 1911 s of the CI
run on commit d46dab4 (5314 s in all, with a long transistor record sharing the machine).
Since commit bb9df6f it is checked on the shorter transfer testbench, which holds the
model_transfer row, and the faults now take 1015 s.

The CI run on landing commit d4409d6 took 5071 s, without the model fault. That run was
estimated at about 70 minutes here, so the CI machine is about 1.2 times slower than this
one, and this run should take about 95 minutes there.

Where the time could still be cut: the four whole-modulator records (swing, dcgain,
agreement, overload) take 15 to 22 minutes a corner with the extracted int1, and the int1
testbench runs four times at each corner (once on its own and once in each of the model,
transfer and agreement testbenches).
