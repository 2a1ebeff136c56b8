# DC gain of OTA1 against the simulator tolerance

The int1 testbench takes OTA1's DC gain by AC analysis, as vout/vsum at 100 Hz, after an operating point that reproduces the held phase 2 of its own transient. The testbench runs at reltol 1e-4, where ngspice accepts a summing-node error of about 0.15 mV. That is more than the 0.1 mV by which a 0.2 V output step moves the summing node at 60 dB, so the gain is taken by AC, and gain_db must not depend on the tolerance. The design review asks for one recorded run in which gain_db agrees within 0.5 dB between reltol 1e-4 and 1e-6.

## What was run

The int1 testbench was run at tt (3.3 V, 27 C) on the schematics of bias, clkgen, int1 and int2. It was run once as it stands, at reltol 1e-4, and once from a copy whose only change is reltol in the `.options` line. `make dr9` writes that copy to build/dr9/int1-reltol.spice and runs it with the configuration kept next to this record (`dr9-reltol.toml`).

The copy could not be run at reltol 1e-6 or 1e-5. At both, the first operating point fails because dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all fail, so those runs give no figure. The tightest tolerance tried with which the whole testbench runs is 2e-5, and the copy runs at 2e-5. At 2e-5 the held-state operating points also need the testbench's itl1=500, because one of the phase 2 operating points fails with the default 100 iterations. One more attempt at 1e-6 was made with the twenty 1 GOhm tie resistors of the testbench set to 100 MOhm. It got through the transient and the first phase 2 operating point, but the corrected operating point failed, so it gives no figure either.

To rerun the check, run these from the project root:

    make dr9
    signoff sim signoff/iglisma.toml int1 --corner tt

The first command runs the copy at 2e-5. The second runs the testbench itself at 1e-4.

## Results

| reltol | gain_db | pole_mhz | pm_deg | pm_p1_deg | cm_pm_deg |
| --- | --- | --- | --- | --- | --- |
| 1e-4 (testbench) | 76.5552 | 186.074 | 81.9282 | 79.198 | 92.7639 |
| 2e-5 (copy) | 76.5553 | 186.075 | 81.9285 | 79.1979 | 92.764 |

## Conclusion

Between reltol 1e-4 and 2e-5, gain_db differs by 0.0001 dB, far inside the 0.5 dB allowed, and the loop figures agree within 0.001. Only the transient figure slew_v_per_us moves noticeably, from 230.8 to 233.6 V/us. The check at 1e-6 that the design review asks for was not made, because no operating point of the testbench converges at 1e-6 or at 1e-5. The comparison here covers a tolerance five times tighter than the testbench's own, not the hundred times that the review names.
