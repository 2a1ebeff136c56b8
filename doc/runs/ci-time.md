# Where CI's time goes

CI's script was run on a clean clone of commit d46dab4 with an empty HOME and CI=true, on
the eight cores of the development machine, on 2026-12-24:

    HOME=$(mktemp -d) CI=true bash .ci/run

It took 5314 s (88.6 min) of wall time and exited 0, with `SIGNOFF OPEN` for
`signoff/iglisma.toml` and `SIGNOFF PASS` for `signoff/int1.toml`. One long
transistor record (`make spectrum`) shared the machine with it for its first
76 minutes, so every figure below is a little high. The Python install, the
tests (about 100 s) and the layout script take under two minutes. In
`signoff/iglisma.toml` the rows took 3299 s and the four planted faults
1911 s, run side by side. `signoff/int1.toml` (DRC, LVS, extraction, the OTA1
servo and the layout fault) took about 25 s.

The time of each testbench run is the time between its deck (or command) and
the end of its log, summed over its corners or samples. Each ngspice run is
one thread.

| Testbench | Runs | Summed run time | Longest run |
| --- | --- | --- | --- |
| swing | 4 corners | 4029 s | 1021 s |
| model | 4 corners | 3982 s | 1096 s |
| agreement | 4 corners | 3806 s | 1046 s |
| dcgain | 4 corners | 2954 s | 757 s |
| offset | 30 samples at tt | 2096 s | 79 s |
| overload | tt, ss_cold | 1683 s | 848 s |
| ramp | tt | 1427 s | 1427 s |
| int1 | 4 corners | 1403 s | 419 s |
| int2 | 4 corners | 656 s | 176 s |
| power | tt | 341 s | 341 s |
| clkgen | 4 corners | 190 s | 51 s |
| decimator_flow | once | 139 s | 139 s |
| comparator | 4 corners | 67 s | 18 s |
| lshift | 4 corners | 20 s | 6 s |
| decimator | once | 3 s | 3 s |

The model and agreement testbenches each run their own int1, offset and
range testbenches (and int2 for the model), so that no figure is carried
between benches, and the model itself takes about three minutes in Icarus.

| Fault | Check time |
| --- | --- |
| bias_long_resistor (model testbench, four corners, clean and patched) | 1911 s |
| bias_resistor (int1 testbench, four corners) | 762 s |
| half_tail (layout rebuilt, int1 testbench, four corners) | 734 s |
| sinc3_narrow_integrators (decimator testbench) | 4 s |

The run is three times the 30-minute aim. The rows need about 23,000 s of
runs, so eight cores take at least 48 minutes for them, and the
bias_long_resistor check alone then added 19 minutes after the other faults
were done. A CI machine 1.3 times slower than this one would have taken the
whole run to about 115 minutes, against the 120-minute limit, so that fault
was moved out of CI into `doc/runs/fault-model.toml` (`make fault-model`) and
stands in `signoff/pending`. Without it the faults take about 13 minutes and
the run about 70 minutes here. Shorter whole-modulator records are the lever
left.
