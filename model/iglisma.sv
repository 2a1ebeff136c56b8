// Iglisma loop model

module iglisma;

  // settling window of each phase, out of the 25 ns half period
  localparam real WINDOW_NS = 22.0;
  localparam real PI = 3.14159265358979;
  localparam real EULER = 2.71828182845905;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real OSR = 40.0;

  // sampling capacitors, for kT/C
  // Stage 2 is built from 25 fF units, 80 in Ci3 and 25 in Ci4.
  localparam real CS1_F = 1.0e-12;
  localparam real CS2_F = 0.6e-12;
  localparam real CD2_F = 0.4e-12;
  localparam real UNIT_F = 25.0e-15;
  localparam real CI3_F = 80.0 * UNIT_F;
  localparam real CI4_F = 25.0 * UNIT_F;

  // output jump per volt of bottom-plate step, the wrong way, before the OTA acts
  // OTA1 jumps about 0.9 V on a full-reference step of 1.7 V. OTA2's figure is an estimate from
  // its capacitive divider, because no bench measures it.
  localparam real FEEDTHROUGH1 = 0.9 / 1.7;
  localparam real FEEDTHROUGH2 = 0.6;

  // stage 2's jumps per volt of capacitance-weighted bottom-plate step
  // Both are read off the int3 testbench's transient at tt: x3 jumps 0.39 V on a mean step of
  // 0.69 V (cycle 3), x4 0.16 V on 0.37 V (cycle 2).
  localparam real FEEDTHROUGH3 = 0.56;
  localparam real FEEDTHROUGH4 = 0.43;

  // Every value that a cycle reads is an element of a real array, mostly indexed by integrator
  // (1 to 4), because Icarus reads array elements several times faster than plain variables or
  // integers. For the same reason exp() is written as a power and the noise comes from queues.

  // block figures, from plusargs
  // An ideal figure arrives as a stand-in (400 dB of gain, 1e30 for the others), which the
  // arithmetic takes as infinite, so the ideal loop's equations come out exactly.
  real gain_db [1:2];
  real pole_mhz [1:2];
  real slew_v_per_us [1:2];
  real rc_mhz [1:2];
  real limit_v [1:2];
  real vref, offset1_mv, kick1_mv, temp_c, ota1_noise_nv, ota1_flicker_uv;
  integer seed, table_seed;

  // capacitor ratios a1, c2, a2, and constants of the run
  real ratio [1:3];
  real reference [0:0];
  real offset [1:1];
  real kick [1:1];
  real leak [1:2];
  real gain [1:2];
  real push [1:4];
  real decay [1:4];
  real linear [1:4];
  real reach [1:4];
  real slewed [1:4];
  real scale [1:4];
  real keep [1:4];
  real residue [1:4];
  real sigma [1:2];
  real floor [1:2];
  real noisy [0:0];

  // loop state: integrator outputs at the end of phase 2, DOUT (0 or 1) and the DAC level
  // x[3] and x[4] are the cascade's second stage, which runs only while cascade[0] is 1.
  real x [1:4];
  real dout [0:0];
  real dac [0:0];
  real clipped [0:0];

  // DOUT replayed from a record, 0 or 1, or -1 while the loop decides for itself
  real replayed [0:0];

  // working values of one cycle
  real sample [1:2];
  real step [1:2];
  real target [1:4];
  real noise [1:2];

  // second stage of the cascade: branch ratios on Ci3 (x2, v1, v2) and Ci4 (x3, v2), leakage
  // and transfer of finite gain, output limits, and the second comparator
  real cascade [0:0];
  real branch3 [1:3];
  real branch4 [1:2];
  real leak2nd [3:4];
  real gain2nd [3:4];
  real sigma2nd [3:4];
  real limit2nd [3:4];
  real threshold2 [0:0];
  real half_hysteresis2 [0:0];
  real dout2 [0:0];
  real dac2 [0:0];
  real step2nd [3:4];
  integer table_seed2;
  real deviates3 [$];
  real deviates4 [$];
  real draws3 [$];
  real draws4 [$];

  // Gaussian deviates for each integrator
  // $dist_normal is too slow to call twice a cycle. The tables grow from the seed as runs need
  // them, and each run takes a copy that it reads in cycle order, so every run with the same
  // seed has the same noise.
  real deviates1 [$];
  real deviates2 [$];
  real draws1 [$];
  real draws2 [$];

  function real figure(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "iglisma: plusarg +%s missing", name);
    figure = value;
  endfunction

  // read the block figures
  task configure;
    integer i, noise_on;
    vref = figure("vref");
    gain_db[1] = figure("gain1_db");
    gain_db[2] = figure("gain2_db");
    pole_mhz[1] = figure("pole1_mhz");
    pole_mhz[2] = figure("pole2_mhz");
    slew_v_per_us[1] = figure("slew1_v_per_us");
    slew_v_per_us[2] = figure("slew2_v_per_us");
    rc_mhz[1] = figure("rc1_mhz");
    rc_mhz[2] = figure("rc2_mhz");
    limit_v[1] = figure("limit1_v");
    limit_v[2] = figure("limit2_v");
    offset1_mv = figure("offset1_mv");
    kick1_mv = figure("kick1_mv");
    temp_c = figure("temp_c");
    ota1_noise_nv = figure("ota1_noise_nv");
    ota1_flicker_uv = figure("ota1_flicker_uv");
    if (!$value$plusargs("noise=%d", noise_on)) $fatal(1, "iglisma: plusarg +noise missing");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "iglisma: plusarg +seed missing");
    noisy[0] = noise_on;
    table_seed = seed;
    table_seed2 = seed + 7919;
    cascade[0] = 0.0;
    reference[0] = vref;
    offset[1] = offset1_mv * 1.0e-3;
    kick[1] = kick1_mv * 1.0e-3 / vref;

    // settling of both integrators, and the output limits
    for (i = 1; i <= 2; i = i + 1) begin
      settling(i, pole_mhz[i], slew_v_per_us[i], rc_mhz[i]);
      floor[i] = -limit_v[i];
    end
  endtask

  // settling of integrator i over the window, slewing first while the error is large
  // From an error e the OTA slews at s until e is down to s tau, then decays with tau. The
  // error left is e - s window if it slews throughout, else s tau exp(e / (s tau) - 1)
  // exp(-window / tau), which is scale exp(e / linear).
  task settling(input integer i, input real pole, input real slew, input real rc);
    real tau_ns, slew_v_per_ns;
    tau_ns = 1.0e3 / (2.0 * PI * pole) + 1.0e3 / (2.0 * PI * rc);
    slew_v_per_ns = slew * 1.0e-3;
    decay[i] = $exp(-WINDOW_NS / tau_ns);
    linear[i] = slew_v_per_ns * tau_ns;
    slewed[i] = slew_v_per_ns * WINDOW_NS;
    reach[i] = linear[i] + slewed[i];
    scale[i] = linear[i] * decay[i] / EULER;

    // incomplete sampling in phase 1
    residue[i] = $exp(-WINDOW_NS * 2.0 * PI * rc * 1.0e-3);
    keep[i] = 1.0 - residue[i];
  endtask

  // set the capacitor ratios and what depends on them
  task coefficients(input real a1, input real c2, input real a2);
    real open_loop1, open_loop2, transfer1, transfer2, kt;
    ratio[1] = a1;
    ratio[2] = c2;
    ratio[3] = a2;

    // finite gain: leakage of the held charge and a short transfer
    open_loop1 = 10.0 ** (gain_db[1] / 20.0);
    open_loop2 = 10.0 ** (gain_db[2] / 20.0);
    transfer1 = 1.0 / (1.0 + (1.0 + a1) / open_loop1);
    transfer2 = 1.0 / (1.0 + (1.0 + c2 + a2) / open_loop2);
    leak[1] = (1.0 + 1.0 / open_loop1) * transfer1;
    leak[2] = (1.0 + 1.0 / open_loop2) * transfer2;
    gain[1] = transfer1 * a1;
    gain[2] = transfer2;

    // jump per volt of step, OTA2's step being the capacitor-weighted mean
    push[1] = FEEDTHROUGH1;
    push[2] = FEEDTHROUGH2 / (c2 + a2);

    // kT/C of each differential pair of capacitors, Cs1 sampling twice a cycle
    // OTA1's noise is an estimate, because ngspice has no periodic noise analysis: the white
    // floor at the held operating point over the noise bandwidth of the phase 2 loop, and the
    // in-band flicker as white noise of the same in-band power, OSR times its square.
    kt = BOLTZMANN * (temp_c + 273.15);
    sigma[1] = $sqrt(2.0 * 2.0 * kt / CS1_F
                     + (ota1_noise_nv * 1.0e-9) ** 2 * PI / 2.0 * pole_mhz[1] * 1.0e6
                     + OSR * (ota1_flicker_uv * 1.0e-6) ** 2);
    sigma[2] = $sqrt(c2 * c2 * 2.0 * kt / CS2_F + a2 * a2 * 2.0 * kt / CD2_F);
  endtask

  // set the second stage of the cascade, or turn it off with on = 0
  task second_stage(input real on, input real x2_ratio, input real v1_ratio, input real v2_ratio,
                    input real c4, input real a4, input real gain3_db, input real gain4_db,
                    input real limit3_v, input real limit4_v, input real offset_mv,
                    input real hysteresis_mv, input real pole3_mhz, input real pole4_mhz,
                    input real slew3_v_per_us, input real slew4_v_per_us, input real rc3_mhz,
                    input real rc4_mhz);
    real open_loop3, open_loop4, kt;
    cascade[0] = on;
    branch3[1] = x2_ratio;
    branch3[2] = v1_ratio;
    branch3[3] = v2_ratio;
    branch4[1] = c4;
    branch4[2] = a4;
    open_loop3 = 10.0 ** (gain3_db / 20.0);
    open_loop4 = 10.0 ** (gain4_db / 20.0);
    gain2nd[3] = 1.0 / (1.0 + (1.0 + x2_ratio + v1_ratio + v2_ratio) / open_loop3);
    gain2nd[4] = 1.0 / (1.0 + (1.0 + c4 + a4) / open_loop4);
    leak2nd[3] = (1.0 + 1.0 / open_loop3) * gain2nd[3];
    leak2nd[4] = (1.0 + 1.0 / open_loop4) * gain2nd[4];
    limit2nd[3] = limit3_v;
    limit2nd[4] = limit4_v;
    threshold2[0] = offset_mv * 1.0e-3;
    half_hysteresis2[0] = hysteresis_mv * 0.5e-3;

    // settling and jumps, skipped while the stage is off and its figures are zero
    if (on > 0.0) begin
      settling(3, pole3_mhz, slew3_v_per_us, rc3_mhz);
      settling(4, pole4_mhz, slew4_v_per_us, rc4_mhz);
      push[3] = FEEDTHROUGH3 / (x2_ratio + v1_ratio + v2_ratio);
      push[4] = FEEDTHROUGH4 / (c4 + a4);
    end

    // kT/C of each differential pair of branches
    // Every branch is switched as Cs1 is, its charge set at the end of both phases, so it
    // samples twice a cycle.
    kt = BOLTZMANN * (temp_c + 273.15);
    sigma2nd[3] = $sqrt(2.0 * 2.0 * kt * (x2_ratio + v1_ratio + v2_ratio) / CI3_F);
    sigma2nd[4] = $sqrt(2.0 * 2.0 * kt * (c4 + a4) / CI4_F);
  endtask

  // start a run of some cycles from a given state
  task start(input real x1_start, input real x2_start, input integer cycles);
    x[1] = x1_start;
    x[2] = x2_start;
    dac[0] = 0.0;
    clipped[0] = 0.0;
    replayed[0] = -1.0;
    noise[1] = 0.0;
    noise[2] = 0.0;

    // draw the deviates this run needs and no earlier run did
    // $dist_normal gives integers, so it is drawn at a millionth of its deviation.
    while (noisy[0] > 0.0 && deviates1.size() < cycles) begin
      deviates1.push_back($dist_normal(table_seed, 0, 1000000) * 1.0e-6);
      deviates2.push_back($dist_normal(table_seed, 0, 1000000) * 1.0e-6);
    end
    draws1 = deviates1;
    draws2 = deviates2;

    // the second stage starts at zero with v2 = +1, its noise from a table of its own
    x[3] = 0.0;
    x[4] = 0.0;
    dout2[0] = 1.0;
    dac2[0] = reference[0];
    while (cascade[0] > 0.0 && noisy[0] > 0.0 && deviates3.size() < cycles) begin
      deviates3.push_back($dist_normal(table_seed2, 0, 1000000) * 1.0e-6);
      deviates4.push_back($dist_normal(table_seed2, 0, 1000000) * 1.0e-6);
    end
    if (cascade[0] > 0.0 && noisy[0] > 0.0) begin
      draws3 = deviates3;
      draws4 = deviates4;
    end
  endtask

  // settle one integrator over the window
  // The error after the jump shrinks at the slew rate until it is within the linear range,
  // then with the combined time constant for the rest of the window.
  function real settle(input integer i, input real aim, input real now, input real step_v);
    real left;
    left = aim - now + push[i] * step_v;
    if (left > reach[i]) left = left - slewed[i];
    else if (left > linear[i]) left = scale[i] * EULER ** (left / linear[i]);
    else if (left >= -linear[i]) left = left * decay[i];
    else if (left > -reach[i]) left = -scale[i] * EULER ** (-left / linear[i]);
    else left = left + slewed[i];
    return aim - left;
  endfunction

  // one clock cycle: decide, then both phases
  task cycle(input real u);

    // phase 1: the opening DAC switches give back part of the last step, Cs1 charges from the
    // last DAC level toward the input, and Cs2 toward x1
    x[1] = x[1] + kick[1] * dac[0];
    sample[1] = residue[1] * dac[0] + keep[1] * u;
    sample[2] = keep[2] * x[1];

    // compare x2 at the rising edge of phase 1, unless DOUT is replayed
    if (replayed[0] >= 0.0) dout[0] = replayed[0];
    else if (x[2] < 0.0) dout[0] = 0.0;
    else dout[0] = 1.0;
    dac[0] = (dout[0] + dout[0] - 1.0) * reference[0];

    // second stage: decide v2 on x4, then int3 takes x2 and both DAC levels, int4 takes x3,
    // each sampled short of its settled charge
    if (cascade[0] > 0.0) begin
      if (x[4] > threshold2[0] - half_hysteresis2[0] * (dout2[0] + dout2[0] - 1.0)) dout2[0] = 1.0;
      else dout2[0] = 0.0;
      dac2[0] = (dout2[0] + dout2[0] - 1.0) * reference[0];
      step2nd[3] = branch3[1] * keep[3] * x[2] - branch3[2] * dac[0] - branch3[3] * dac2[0];
      step2nd[4] = branch4[1] * keep[4] * x[3] - branch4[2] * dac2[0];
      if (noisy[0] > 0.0) begin
        step2nd[3] = step2nd[3] + sigma2nd[3] * draws3.pop_front();
        step2nd[4] = step2nd[4] + sigma2nd[4] * draws4.pop_front();
      end
      target[3] = leak2nd[3] * x[3] + gain2nd[3] * step2nd[3];
      target[4] = leak2nd[4] * x[4] + gain2nd[4] * step2nd[4];

      // int3 and int4 jump, slew and settle toward their targets as OTA1 does
      x[3] = settle(3, target[3], x[3], step2nd[3]);
      x[4] = settle(4, target[4], x[4], step2nd[4]);

      // clip at the output limits
      if (x[3] > limit2nd[3]) x[3] = limit2nd[3];
      if (x[3] < -limit2nd[3]) x[3] = -limit2nd[3];
      if (x[4] > limit2nd[4]) x[4] = limit2nd[4];
      if (x[4] < -limit2nd[4]) x[4] = -limit2nd[4];
    end

    // take this cycle's noise of both integrators
    if (noisy[0] > 0.0) begin
      noise[1] = sigma[1] * draws1.pop_front();
      noise[2] = sigma[2] * draws2.pop_front();
    end

    // phase 2: the charge-conserving targets, c2 and a2 weighting OTA2's step
    step[1] = sample[1] + offset[1] + noise[1] - dac[0];
    step[2] = ratio[2] * sample[2] - ratio[3] * dac[0] + noise[2];
    target[1] = leak[1] * x[1] + gain[1] * step[1];
    target[2] = leak[2] * x[2] + gain[2] * step[2];

    // OTA1 and OTA2 jump, slew and settle toward their targets
    x[1] = settle(1, target[1], x[1], step[1]);
    x[2] = settle(2, target[2], x[2], step[2]);

    // clip at the OTA output limits
    if (x[1] > limit_v[1] || x[1] < floor[1] || x[2] > limit_v[2] || x[2] < floor[2]) begin
      clipped[0] = clipped[0] + 1.0;
      if (x[1] > limit_v[1]) x[1] = limit_v[1];
      if (x[1] < floor[1]) x[1] = floor[1];
      if (x[2] > limit_v[2]) x[2] = limit_v[2];
      if (x[2] < floor[2]) x[2] = floor[2];
    end
  endtask

endmodule
