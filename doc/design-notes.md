# Design notes

Each design failure met while building Iglisma, with its cause and its fix.
Figures are from schematic simulation unless a note says otherwise.

## Bias

- The reference current did not reach the NMOS diode. IREF and VBNC are both
  ports, and the cascode gate needs the diode branch's top voltage, so the two
  nets were one. A two-square rppd now joins IREF to VBNC and carries no DC
  current.
- The PMOS diode's cascode had only 37 mV of margin at ff_hot. Doubling both
  bias cascode widths raised it to 0.13 V.

## First integrator

- The transferred fraction spread by 1.05e-3 over step size at tt. The channel
  charge of the top-plate VCM switch splits by the ratio of the impedances on
  its two sides, and the input side's impedance depends on the input switch,
  so the input path gained 2.5e-4 against the DAC path. The VCM switch went
  from 40u/20u to 10u/5u, and the spread is now 1.3e-5 at tt.
- Slew (182 V/us at tt, 151 V/us at ss_hot) and gain (65 dB at ss_hot) were
  low. The tail went to 0.4 mA and the folding sources to 0.46 mA each, the
  CMFB capacitors were halved, the phase 2 switches widened and the cascodes
  doubled in width (4 dB of gain).
- OTA1's offset was 10.9 mV (|mean| + 3 sigma over 12 samples at tt) against
  the 8 mV row. The kit draws a 3 nm length mismatch on every device whatever
  its area, and at l=0.5u that alone gave each input device 1.7 mV. A
  root-sum-square of per-device sensitivities predicted 3.26 mV sigma against
  3.27 mV measured. The input pair moved to 150u/0.7u and the folding sources
  and sinks to l=2u at the same currents. Over 30 samples the figure is now
  4.4 mV, and the DC gain rose by about 5 dB.

## First integrator layout

- The summing-node wiring of the first Cs1 and Ci1 array coupled each P net
  to its N twin (SUMP to SUMN 75 fF, OUTP to OUTN 68 fF), because the P and
  N tracks of a channel lay side by side. Each P track now sits at the
  opposite end of its channel from its N twin, which brings the two
  couplings to 17 fF and 20 fF.
- The folding sources' 25.5 um fingers left their far ends more than 20 um
  from the well ties, against the latch-up rule LU.a. Tie strips run up both
  sides and down the middle of the source array.
- Drawn and extracted, int1 lost about 17% of its crossover and 19% of its
  slew against the schematic without wire loads (144 MHz and 175 V/us at
  ss_hot), because the wiring adds about 50 fF at each summing node and
  70 fF at each output. Both stay far above their rows, so nothing was
  resized (`doc/runs/int1-extracted.md`).
- The planted gain fault wired OTA1's PMOS cascode gates to VBP in the
  schematic. Once int1_ota is simulated from its layout, a schematic patch no
  longer reaches the testbenches. The gain fault is now the bias block's
  cascode resistor XRP at a tenth of its length, since the bias block is
  still simulated from its schematic, and the half-tail fault patches the
  schematic and the layout script alike.
- Magic extracts each gate finger as a device of its own: int1_ota's 11
  transistors came out as 108 and int1_sc's 32 as 72, so every
  whole-modulator cycle evaluated 180 transistor models for int1 where the
  schematic has 43. `ip/layout/extract.py` now extracts both cells with Magic
  and the kit's rules (capacitance only, as before) and writes each set of
  fingers that share gate, bulk, length and both diffusion nets as one device
  with ng fingers and the sums of their widths, areas and perimeters, which
  is how the kit's models take a multi-finger transistor. Inner nets take
  their schematic names, so the testbenches' probes still reach them. A first
  version kept Magic's net names, and the int1 testbench's current probes into
  xsc.topp and its kind then made ngspice crash. signoff reads the netlist as
  the project's own extraction (`extracted`), checks it against the schematic
  and Magic's capacitance, and a whole-modulator cycle costs about 40% less.
  Magic lists the capacitors in an order that changes from run to run, and
  two CI runs of the same commit read OTA1's slew 0.07% apart and model_sndr
  0.03 dB apart at tt. The netlist is now written sorted, so every
  extraction of the same layout gives the same file.
  Since the kit draws one length and width deviation for each device, the
  merged input pair gets one draw where the ten fingers got ten, so the offset
  row reads as on the schematic again (5.1 mV in place of 3.8 mV, against
  8 mV).

## Integrator testbenches

- Ties of 1 TOhm from the summing and CMFB nodes to fixed voltages made the
  operating point fail, and an absolute tie multiplies its own error by the
  OTA's gain. Each node is tied through 1 GOhm to its own output with an
  offset source set from the end of the transient.
- The clock generator's latches defeat gmin stepping, and the comparator
  defeats source stepping. A first int1 testbench powered the clock generator
  up after time zero, so every transient began with VREFP, VREFN, VCM and the
  inputs tied together through half-on PMOS switches. Both integrator
  testbenches now power the clock generator at the operating point with
  `.nodeset` levels on the phase lines, and print a check that each transient
  starts cleanly in one phase. Whole-circuit testbenches start from a supply
  ramp with uic and take no operating point.
- Junction leakage out of the CMFB node through its tie put the held-phase
  operating point 38 mV below the held output common mode at ff_hot (36 mV in
  int2). One correction of the tie offsets brings it within 0.4 mV.
- Tie values only 0.3 mV apart failed int2's operating point at ss_cold with
  ngspice's default 100 iterations. The testbenches use `itl1=500`.
- The held output common mode differs between phase 1 and phase 2 by 10 to
  70 mV, so each phase's AC run takes its operating point from its own held
  transient.
- The int1 testbench's first four cycles use DAC decisions + - + - at zero
  input, so the measured steps of cycles 4 to 11 start from x1 near zero.
- The int1 testbench took 8 to 11 minutes a corner with int1 extracted. It
  simulated two extracted copies of int1 (one for the transient figures, one
  for the loop-gain probes) with an int2 load each, two transients at reltol
  1e-4, and 13 operating points that each spent their 500 Newton iterations
  from zero before gmin stepping found them. It now simulates one copy, built
  from the two cells with the probes, in one transient at reltol 1e-3 that
  holds phase 2 and then phase 1, and starts each operating point with gmin
  stepping (`option noopiter`). It takes about 100 s. The int2 testbench
  changed the same way.
- That change raised OTA1's common-mode margins from 92.0 to 99.8 deg in
  phase 2 and from 97.0 to 106.3 deg in phase 1 at tt, and moved OTA2's by
  -1.9 and +3.3 deg. The second copy and its int2 load hung on the same bias
  lines, whose loading enters the common-mode loop. With an idle copy of int1
  and int2 added back on the bias, the new testbench reads 92.01 and
  97.06 deg, the old figures. The modulator has one int1 and one int2 on the
  bias, as the testbench now has (`doc/runs/ci-time.md`).
- The offset testbench ramped the supply from zero and ran 2 us with gear
  integration, 100 to 200 s a sample. It now starts from an operating point
  with CMC tied through 1 GOhm to the output common mode, so the differential
  loop already holds the offset, and runs six clock periods for the CMFB to
  trim the common mode, about 15 s a sample. On five mismatch samples at tt
  the offsets agree with the old testbench within 0.5 uV.
- The output-range testbench ran an operating point before each AC analysis,
  which finds its own, so every step paid for two. Without the spare one it
  takes about half as long (54 s in place of 108 s at ss_cold). Starting each
  operating point with gmin stepping, as the integrator testbenches do, made
  some targets at ss_cold fail every method in a CI run, because there only
  the plain iteration from zero converges, so the range testbench keeps it.

- Loading OTA2 with int3's x2 branch through ideal bench switches held open
  moved every int2 figure in its fourth to sixth digit, because the
  transient at reltol 1e-3 follows any added node, and the switch closed
  after the transient did not take effect in the later loop gains. int3's
  cells now sit inside an `.if` on a parameter that the control section
  sets, with `alterparam` and `reset`, only before the added pair of loop
  gains.

## Clock generator

- With P1D and P2D fed straight back to the NOR pair, the non-overlap was
  0.76 ns at tt and 0.57 ns at ff, -20 C, 3.6 V. A slow two-inverter delay in
  each feedback path brings it to 1.51 ns at tt and 1.13 ns at that crossing.
- With two pairs of slow inverters, P1 to P1D took 1.33 ns at ss_hot, and P2D
  lagged more than P1D because its request drives three gates. Three slow
  stages and one normal inverter give 0.67 to 0.94 ns.
- A complement without the always-on transmission gate in its path was
  0.128 ns late at ss_hot, and 0.061 ns without the cross-coupled pair at the
  pre-drivers. With both it is 0.045 ns, for about 8 uA.
- The cross-coupled pair at the pre-drivers came out again. It kept each
  complement within 0.045 ns of its phase at ss_hot, but its 24 transistors
  made every whole-modulator cycle about 13% slower to simulate. Without it
  the skew is 0.041 to 0.061 ns over the four corners (0.023 to 0.045 ns
  with it), the non-overlap moves by under 0.01 ns, and the generator draws
  about 9 uA less. On a DC record at ff_hot the larger skew takes about
  0.19 mV off the phase 1 kick and 0.08% off the gain error
  (`doc/runs/gain-error.md`); the modulator figures before and after stand
  in `doc/runs/ci-time.md`.
- `<` and `>` in `.control` lines are taken as redirection. The testbench
  uses `lt`, `gt` and `le`.

## Second integrator

- The phase 2 crossover was 99 MHz at tt and 84 MHz at ss_hot with a 0.2 mA
  tail and 0.1 pF sense capacitors. A 0.22 mA tail with 0.14 mA sinks and
  75 fF sense capacitors give 107 and 91 MHz.

## Whole modulator

- With gear integration at reltol 1e-4 a 100-cycle run took 577 s, which
  would have put a 500-cycle record at about 50 minutes a corner. The default
  trapezoidal integration at reltol 1e-3 sampled x1 and x2 within 0.11 mV of
  it on 30 cycles at tt, with the same decisions, at a third of the time. The
  whole-modulator testbenches use the defaults.
- The first dcgain record read a gain error of -18%. Its input PWL started at
  VCM and ran linearly to the +0.5 V level at the step time, so the positive
  half was a ramp. Every whole-modulator input now rides on a common-mode
  source that ramps with the supplies, and holds its level from the end of
  the ramp.
- A sliding sinc2 of 64 over a ramp of +-0.6 V left only +-0.41 V of decoded
  values, because the window cuts both ends. The ramp now runs to +-0.75 V,
  is decoded with a sinc2 of 40, and only values whose window centre lies
  within +-0.6 V are judged.

- The gain error was first taken against the input difference read at the
  pins, behind the 100 Ohm source resistors, at the CLKO edges. That
  difference is not the applied 1.0 V (1.00048 V at ss_cold), so it hid part
  of the error there (0.072% against the pins, 0.120% against 1.0 V). The
  figure is now taken against the applied 1.0 V, and the pin difference is
  printed beside it.
- The first table of results left the offset row empty, because a
  mismatch row's place reads "tt, 3sigma of 30 samples" and was not taken as
  the corner tt. The table now reads the corner before the comma and shows
  both bounds.

- The first offset run at the crossings lost one mismatch sample at ff,
  -20 C, 3.6 V to a too-small time step at the bias input, with ngspice's
  default trapezoidal integration. The offset testbench now integrates with
  gear, and all ten samples at that crossing run.
- With the extracted int1, the DC gain run at ss_cold stopped at 0.23 us on
  a too-small time step at VDD, during the supply ramp. Gear integration got
  through but did not finish a whole run in 30 minutes. The harness now
  shunts every node to ground through 1 TOhm, which leaks about 1.5 pA at
  1.5 V, and the first 0.6 us of every whole-modulator run at every corner
  then completes with the trapezoidal method.
- In the overload testbench a single sinc2 of 40 at ff_hot reads up to
  5.8 mV from -0.5 V long after the loop has recovered (2.7 mV of static
  error and the 1-bit ripple), so it never stays within the 5 mV band. The
  recovery is read from the sinc2 averaged over 40 cycles, which is the
  decimator's sinc3, and takes 106 to 129 cycles on the schematic.

- A CI run on the development machine took up to 1448 s for a DC gain run
  with the extracted int1, and on a slower CI machine a whole-modulator
  run passed signoff's default 30-minute limit, which failed the sign-off. The
  extracted int1_ota holds 108 MOS devices where its schematic has 11, and
  int1_sc holds 72 MOS devices and 64 cmim, so each cycle costs about 2.2 s
  with the extracted cells, about twice as long as on the schematic. A maximum step of 2 or
  4 ns and the removal of the node shunts changed it by under 6%. The DC gain
  record is cut to 310 cycles (about 115 decisions a level) and each
  whole-modulator run is allowed 45 minutes. The ideal loop decodes within
  0.15% with that record for offsets up to 20 mV.

- The transistors' gain error read +0.30% at tt and +0.67% at ff_hot, the
  model's -0.01%. A fit of the first integrator's difference equation to x1 of
  a DC record at ff_hot (`python3 -m measure.coefficients`) shows the input
  and the DAC with the same coefficient within 0.05%, and one more term: in
  the phase 1 after each phase 2, x1 moves back against the DAC's last step
  by 1.45 mV (about 0.5% of a1 Vref), whatever the input. Since it follows v,
  it shrinks the effective reference, and the gain error is +0.49% from it
  alone. The same record with the references or the input driven through
  1 mOhm, with int1 from its schematic, and at reltol 1e-5 gives the same
  term, so it is a circuit effect of the switching at the end of phase 2, not
  of the bench or the simulator. The int1 testbench now measures it as
  kick_mv (0.7 mV at tt, 1.4 mV at ff_hot), and the model carries it
  (`doc/runs/gain-error.md`).
- With the extracted int1 a whole-modulator cycle costs about 1000 Newton
  iterations of 440 transistors, 3.5 s on this machine with nothing else
  running. Looser settings were fitted on the same DC record against reltol
  1e-5: reltol 2e-3 keeps the integrator's terms within 0.02% of gain and
  0.05 mV of kick for three quarters of the iterations, while trtol of 10 to
  20, a 2.5 ns maximum step, chgtol 1e-13 or xmu below 0.5 moved the gain by
  0.06% to 0.14% or the kick by up to 0.6 mV. KLU, bypass and newtrunc saved
  nothing, because the device evaluations take 85% of the time. The records
  now run at reltol 2e-3 and start their measurements 20 cycles after the
  clock, where the integrators' common mode has settled within 1 mV.
- Started 0.1 us after the supply ramp in place of 0.5 us, the swing record
  at ss_cold and reltol 2e-3 stopped on a too-small time step at VDD in its
  third clock cycle. Each change alone ran through, so the clock starts at
  1 us again.

- With int1's fingers merged, the overload record at ss_cold stopped on a
  too-small time step at VDD during the +1.02 V overload (cycle 53). The
  same record at reltol 1e-3, or with 100 pF from VDD to ground, ran
  through. With the 100 pF alone, the ramp record at tt then stopped the
  same way in its fifth cycle, while 10 pF, 100 pF behind 1 Ohm, no
  capacitor, gear integration or chgtol 1e-16 all ran through it. The
  harness now gives VDD 100 pF of decoupling behind 1 Ohm, as a supply pin
  on the chip has, which passed both records and costs about 4% more time
  a cycle, against 60% for the tighter tolerance.
## Loop model

- The int1 testbench's transfer fractions on the extracted int1 sit flat at
  0.9951 at every step from 0.25 to 1.7 V, so the loss is static and not slew.
  The extracted netlist explains it: 4.9 fF of wiring from the input bottom
  plates to the summing nodes and 36 fF across the integrating capacitors
  give a1 = 0.9954 x 1/3, and finite gain takes the rest. The model bench
  reads a1, c2 and a2 from the netlist with the kit's own cmim value at the
  corner, so the model carries the same ratio.
- The output-range testbench stepped each OTA's output from zero in a DC servo
  with an operating point at every step, and each operating point went
  through failed gmin stepping first. Steps of 100 mV, which stop once both
  OTAs have lost 20 dB of gain, cut the number of operating points by
  about three quarters.
  It still took about 55 s a corner, 12 times in a sign-off run. It now steps
  300 mV at a time until each OTA has lost its gain and then 100 mV at a time
  over the last coarse step, which finds the same limits (1.8 V at tt, 1.5 and
  1.6 V at ss_cold) in about 10 s.
- The agreement window first started at cycle 20, where the input peaks and x1
  sits near 0.75 V. An open-loop replay scales x1's change over the window,
  not x1 itself, so a 10% error in a1 moved the figure by up to 20% there. The
  window now starts at cycle 40, where the input crosses zero and x1 is near
  zero, and the same error moves it by 10%.
- The model took 270 s a corner in Icarus, most of the model testbench's
  time. Verilator compiles the same SystemVerilog in about 10 s to a program
  that runs it about 15 times faster, and gives the same bits, since both
  simulators draw $dist_normal by the standard's algorithm; a test runs a
  noisy record in both and compares them bit for bit. The model now runs in
  Verilator, compiled once for each process, and `--engine icarus` keeps the
  other.
- The model testbench's fault check took 32 minutes of a CI run, because
  signoff runs the model testbench at four corners on a clean and on a
  patched copy, each running its own int1 testbench, and the model's three
  minutes in Icarus. The transfer check now has its own short testbench,
  `transfer` (cmim, int1 and range testbenches, then the model's transfer
  fractions: about nine minutes a corner), which holds the model_transfer row,
  and the fault is judged on it in CI.
- The loop model gained the cascade's second stage (x3, x4 and v2, int3's
  three branches and int4's two, finite gain, output limits, kT/C and the
  second comparator's offset and hysteresis), run only in cascade jobs, so
  the single loop's bits are unchanged. With every integrator ideal and
  clipped at 1 V it reads 94.6, 83.9 and 84.6 dB at nominal, +3% and -3%
  stage-1 ratios (one tone at bin 163 of 65536), against the plan's 95, 83
  and 86 dB (`python3 -m measure.model cascade-ideal`).
- The model's OTA1 noise was about four times too large in power. It spread
  the density at 100 kHz over the phase 2 loop's noise bandwidth, but
  100 kHz still lies on OTA1's flicker slope (11.4 nV/rtHz at tt against a
  5.6 nV/rtHz floor). The range testbench now gives the floor at 10 MHz,
  which folds into the band, and the in-band flicker, which the model adds
  as white noise of the same in-band power
  (`doc/runs/cascade-sndr-attempt-2.md`).
- int3's v1 branch at twice its ratio costs under 1 dB on that loop. An
  error there adds v1 itself to stage 2's input, and it comes back in y as
  the input high-passed by (1 - z^-1)^2 and stage 1's noise shaped to fourth
  order, so it can't break the cancellation. The x2 branch at twice its
  ratio leaves 60 dB, so the planted stage-2 fault doubles the x2 branch.

## Third and fourth integrators

- With a third of OTA2's current, int3 lost 2.5% to 2.9% of every step at
  ss_hot, because each phase 2 kicks its summing nodes by up to 0.42 V and
  the OTA slews first. The loss falls on the x2 and v1 branches alike, so
  stage 1's error no longer cancels, about as the +-3% case does. int3 runs
  at half of OTA2's current (0.3% to 0.4% lost), int4 at a third. Stage 2
  draws 445 uA at tt with MODE high and under 0.06 uA with MODE low.
- The stage-2 fault was first judged on the cascade SNDR row. That row
  already fails on the clean design, so no item could go from pass to fail.
  It was then judged on x4's row, which meant rerunning the whole cascade
  testbench at four corners, 1388 s of a CI run. It is now judged on a row
  on int3's settled x2 ratio (0.1875 within 1%), in the 50 s int3
  testbench, which costs 327 s.
- The int3 testbench first took 180 s. Ideal selects for v2 in place of a
  second clock generator, six cycles in place of eight and a 1 TOhm shunt
  on every node in the operating points (0.15 dB of gain) bring it to about
  50 s.
- The int2 testbench now gives OTA2's slew rate and switch time constant,
  and the int3 testbench int4's beside int3's, by the int1 testbench's
  method. At tt OTA2 reads 111.5 V/us and 320 MHz (498 Ohm on Cs2 and Cd2),
  int3 50.0 V/us and 495 MHz, int4 34.1 V/us and 392 MHz (774 Ohm on 21
  units). The model settles x2, x3 and x4 with them as it settles x1, and
  stage 2 also samples short of its settled charge and takes its kT/C from
  both phases of every branch, on Ci3 = 80 and Ci4 = 25 units.
- These slopes are mostly the linear tail, not slew. The testbenches' steps
  are 0.2 to 0.43 V, and each first jumps the wrong way by about its own
  size, so the 20% to 80% window falls after the slewing. In the waveforms
  x2 slews at about 200 V/us and x3 at about 120 V/us. The model's settling
  of OTA2 and stage 2 is therefore pessimistic. Stage 2's jumps are read off
  the int3 testbench at tt, 0.56 and 0.43 per volt of weighted bottom-plate
  step for x3 and x4.
- The top plates' connection at the start of phase 2 kicks x3 and x4 the
  right way before the jump, by 0.09 V in x4 at tt, which crossed x4's 20%
  level and read 20.9 V/us. Every slope in the int2 and int3 testbenches now
  takes the last crossing of its levels. int3's figure is unchanged at tt.
- int2's switch time constant reads the capacitance of Cs2 and Cd2 from
  their own devices. A measuring capacitor, as in the int1 and int3
  testbenches, moved every int2 figure in its sixth digit, because its node
  changes the transient's rounding. With the test currents alone every
  figure that the int2 and int3 testbenches printed before is unchanged to
  the last printed digit. The checks add about 0.5 s to the int2 testbench
  and 2.7 s to the int3 testbench, whose int4 check has an operating point
  of its own so that int4's loop gains stay as they were.
- At tt the cascade moved from 79.361 to 79.383 dB (x3 from 0.4711 to
  0.4529 V, x4 from 0.4197 to 0.4010 V) and the single loop from 59.889 to
  59.883 dB, both within the scatter of their estimates.

## Second stage in the top cell

- Stage 2 first shared stage 1's phases. With MODE low its switches would
  still toggle, costing clock power in the single loop, and int3's x2 branch
  would still load OTA2. Stage 2 now runs its phases through four of the
  clock generator's gated drivers with MODE as the enable, fed by stage 1's
  P1, P1D, P2 and P2D. Its phases come one driver later than stage 1's, so
  int3 has sampled x2 before stage 1's phase 2 moves it.
- The second comparator's latch keeps whatever state it powered up in while
  its clock stays low, so one of R1_2 and R0_2 toggled with MODE low. Q2 and
  QB2 now pass NOR gates with MODE, so both selects and DOUT2 stay low.
- With the whole stage 2 on transistors, a whole-modulator cycle took 3.0 s
  in place of 1.35 s in single-loop mode (the power testbench at tt, 300 s),
  which would have taken the CI sum past 15,000 s. The single-loop
  testbenches first used a stand-in for stage 2 that held only its port
  capacitance with MODE low, from 2 fF on each phase to 840 fF on VCM, as an
  AC testbench measured it. Over 40 cycles at -3 dBFS it gave the same bits
  as the transistor stage 2, and each cycle's x1 and x2 steps agreed within
  0.5 mV.
- With the stand-in, whole-modulator records stopped on a too-small time
  step reported at VDD: swing and dcgain at ss_cold in one CI run, swing and
  the agreement record at ff_hot and dcgain at ss_hot in the next, after
  the capacitors on VDD, VREFP and VREFN were taken out. A 10 pF capacitor on
  the die's VDD and a transient iteration limit of 100 left the stop where
  it was (swing at ff_hot, 6.40 us). Any small change of the netlist moves
  the records onto another trajectory, on which one corner or another stops.
  The single-loop testbenches now place `iglisma_single`, the netlist that
  ran at every corner before the cascade, and the `standin` testbench holds
  it against `iglisma` with MODE low.
- The levels of x1 and x2 drift apart by up to 12 mV in x2 between the two
  netlists, because a difference of 0.6 mV that x1 picks up in the supply
  ramp stays in x1 and int2 integrates it, so the check compares each
  cycle's steps.
- The int3 testbench's operating point fails with MODE low, because every
  plate in stage 2 then floats. Every whole-modulator deck starts from
  uncharged capacitors (`uic`) and needs no operating point, and the power
  testbench runs with MODE low from time zero. An AC testbench with 1 GOhm
  on every node found an operating point.
- Single-loop power rose by 19 uW, to 5.926 mW at tt, from the gate load of
  stage 2's drivers and of int3's v1 selects on stage 1's phases and selects.
  Cutting stage 2's drivers to 0.4 of the clock generator's width, for loads
  of about 0.15 pF, brought it to 5.917 mW, still 10 uW above the single
  loop's figure before stage 2.
- In cascade mode the first record drew 8.20 mW at tt with full-width
  drivers for stage 2, against 8 mW. With the drivers at 0.4 of that width
  it draws 7.99 mW.
- The first cascade record ran 340 cycles (two DC levels, then a sine) and
  took 41.7 minutes at tt. A cascade cycle cost about 7 s with full-width
  drivers and about 4 s after, against 1.35 s for the single loop. The record
  now holds 170 cycles at +-0.6 V DC, the -3 dBFS level, with no sine.
- Its first wake-up figure read 16.5 us, because each stage-2 bias line was
  judged on the continuous waveform against 1% of its largest value, and the
  switching ripple on VBN is about +-20 mV. x3's and x4's common mode was
  also judged against VCM, from which it stands 15 mV off. Each level is now
  sampled at the end of every phase 2 and judged against its own value over
  the record's last tenth, which reads 284 ns (6 cycles).
- One sinc2 triangle over each DC level decoded y 2.4% off on the ideal
  cascade with 100 decisions a level, because 8 (v2[n] - 2 v2[n-1] + v2[n-2])
  leaves its terms at the triangle's ends and middle. The mean of every
  sinc2 of length 20 that fits in the level stays within 0.33% with 70
  decisions, and `tests/test_cascade_record.py` checks it.

## Comparator

- Decisions near zero input flipped by about 0.5 mV at ff_hot. The first SR
  latch was NOR gates driven by the regenerating nodes, whose load then
  depended on the held state. Inverters now isolate the latch from a NAND SR
  latch, so both sides see the same load, and the error is below 0.05 mV.
- The mismatch offset was about 6 mV sigma, mostly from the latch, because
  its first stage discharged so fast that the second regenerated from almost
  nothing. A narrower clocked tail in the first stage (w=1u l=1u) and a
  32u/1u preamp pair bring it to about 3.2 mV sigma for 0.1 ns more delay.

## Level shifter

- A plain two-inverter shifter on VDDD put 180 mV above VDDD on the
  flip-flop's input at tt. With sg13_hv devices on a 1.2 V supply,
  Vtn + |Vtp| exceeds VDDD, so the output stage floats through each edge and
  the gate edge couples into the output. The first inverter is split into two
  skewed halves, so the incoming output device turns on before the outgoing
  one lets go. The overshoot is at most 37 mV and the delay 0.56 ns at tt.
