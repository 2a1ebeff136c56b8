# Time of a 100-cycle whole-modulator run

The swing testbench, cut to 100 clock cycles after its 1 us start-up, was run
once at tt on the schematic:

    signoff sim -j 1 doc/runs/whole-100-cycles.toml whole100 --corner tt --out build/dev/whole100

It took 168 s of CPU and 168 s of wall time on one thread, with a load average
near 2 from other simulations, and wrote 20,045 time points. That is about
1.7 s a clock cycle, so the 420-cycle swing record takes about 12 minutes and
the 480-cycle dcgain and ramp records about 14 minutes a corner.

An earlier run of the same length, on earlier drafts of the integrators, with gear integration at reltol 1e-4 took
577 s. On a 30-cycle comparison at tt the default trapezoidal integration at
reltol 1e-3 sampled x1 and x2 within 0.11 mV of gear at 1e-4, with the same
decisions, so the whole-modulator testbenches use the defaults. The block
testbenches keep gear at 1e-4.
