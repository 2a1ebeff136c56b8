# Where CI's time goes

CI's script was run on a clean clone of commit ecc3e32 with an empty HOME and CI=true, on the
eight cores of the development machine, on 2026-12-23:

    HOME=$(mktemp -d) CI=true bash .ci/run

It took 60 min 18 s of wall time and exited 0, with `SIGNOFF OPEN` for
`signoff/iglisma.toml` and `SIGNOFF PASS` for `signoff/int1.toml`. The Python
install, the measurement tests and the layout script take a few seconds.
In `signoff/iglisma.toml`, the rows took 3175 s and the two planted faults
426 s, each fault rerunning the int1 testbench at the four corners.
`signoff/int1.toml` (DRC, LVS, extraction, the OTA1 servo and the layout
fault) took about 25 s.

The time of each testbench run is the time between its deck and the end of
its log, summed over its corners or samples. Each run is one ngspice thread.

| Testbench | Runs | Summed run time | Longest run |
| --- | --- | --- | --- |
| dcgain | 4 corners | 5694 s | 1448 s |
| swing | 4 corners | 5213 s | 1328 s |
| overload | 4 corners | 3469 s | 895 s |
| offset | 30 samples at tt | 2744 s | 107 s |
| int1 | 4 corners | 1858 s | 539 s |
| ramp | tt | 1308 s | 1308 s |
| int2 | 4 corners | 845 s | 234 s |
| power | tt | 311 s | 311 s |
| clkgen | 4 corners | 160 s | 43 s |
| comparator | 4 corners | 68 s | 18 s |
| lshift | 4 corners | 21 s | 6 s |

The run is twice the 30-minute aim. The thirteen whole-modulator runs of 15
to 24 minutes (dcgain and swing at four corners, overload at four, the ramp)
need two rounds on eight cores. Each is about twice as long as in the last CI
run before int1 was drawn (longest dcgain 685 s, swing 602 s, on the
schematic). A CI run with the extracted cells but before the harness gained
its 1 TOhm node shunts took 1122 s and 1001 s for them. In that run the DC gain
run at ss_cold failed at its start, and it was not separated how much of the
difference comes from the shunts and how much from the load on the machine.
The extracted int1 also doubles the int1 testbench and adds half to each
offset sample, which the two faults then repeat. Shorter whole-modulator
records or fewer corners for the overload are the levers left, and neither
was taken here.
