# Where CI's time goes

CI's script was run on a clean clone with an empty HOME and CI=true, on the
eight cores of the development machine, on 2026-12-23:

    HOME=$(mktemp -d) CI=true bash .ci/run

It took 26 min 42 s of wall time and 9141 s of CPU, and exited 0 with
`SIGNOFF OPEN`. The Python install and the measurement tests take a few
seconds. `signoff run` spent 1425 s on the rows and 174 s on the two planted
faults, each of which reruns the int1 testbench at the four corners.

The time of each testbench run is the time between its deck and the end of
its log, summed over its corners or samples. Each run is one ngspice thread.

| Testbench | Runs | Summed run time | Longest run |
| --- | --- | --- | --- |
| dcgain | 4 corners | 2695 s | 685 s |
| swing | 4 corners | 2386 s | 602 s |
| offset | 30 samples at tt | 727 s | 26 s |
| ramp | tt | 667 s | 667 s |
| int2 | 4 corners | 595 s | 163 s |
| int1 | 4 corners | 575 s | 174 s |
| power | tt | 169 s | 169 s |
| clkgen | 4 corners | 135 s | 35 s |
| comparator | 4 corners | 57 s | 15 s |
| lshift | 4 corners | 17 s | 5 s |

The five whole-modulator runs of about 11 minutes (dcgain at four corners and
the ramp) and the four swing runs of about 10 minutes set the wall time: with
eight cores the nine longest runs need two rounds, so the rows cannot finish
in much under 22 minutes however the short testbenches are placed.
