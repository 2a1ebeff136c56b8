// Iglisma model testbench

module tb_iglisma;

  localparam real PI = 3.14159265358979;

  iglisma dut ();

  string folder, inputs_name, dout_name;
  integer jobs, summary, bits_file, bits2_file, states_file, inputs_file, dout_file;
  integer job, fields, replay, from_file, watch, settle, record, length, count, level, second;
  real a1, c2, a2, dc, amplitude, bin, x1_start, x2_start, value;
  real x2_ratio, v1_ratio, v2_ratio, c4, a4, gain3_db, gain4_db, limit3_v, limit4_v;
  real offset2_mv, hysteresis2_mv, pole3_mhz, pole4_mhz, slew3_v_per_us, slew4_v_per_us;
  real rc3_mhz, rc4_mhz;

  // what the cycle loop reads, in real arrays for speed (see the model)
  // tone: dc, amplitude, radians a cycle, cycle number
  real tone [0:3];
  real reading [0:0];
  real replaying [0:0];
  real watching [0:0];
  real u [0:0];
  real word [0:0];
  real word2 [0:0];
  real ends [0:1];
  real peak [1:4];
  real inputs [$];
  real douts [$];

  // read the next job, one a line
  task read_job;
    fields = $fscanf(jobs, "%d %d %d %f %f %f %f %f %f %d %d %d %f %f %s %s %d %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f\n",
                     replay, from_file, watch, a1, c2, a2, dc, amplitude, bin, length,
                     settle, record, x1_start, x2_start, inputs_name, dout_name, second,
                     x2_ratio, v1_ratio, v2_ratio, c4, a4, gain3_db, gain4_db, limit3_v,
                     limit4_v, offset2_mv, hysteresis2_mv, pole3_mhz, pole4_mhz,
                     slew3_v_per_us, slew4_v_per_us, rc3_mhz, rc4_mhz);
  endtask

  // take the next input sample and, when replaying, the next DOUT
  // A macro keeps the cycle loops free of task calls, which Icarus makes slowly.
  `define NEXT_CYCLE \
    if (reading[0] > 0.0) u[0] = inputs.pop_front(); \
    else u[0] = tone[0] + tone[1] * $sin(tone[2] * tone[3]); \
    tone[3] = tone[3] + 1.0; \
    if (replaying[0] > 0.0) dut.replayed[0] = douts.pop_front(); \
    dut.cycle(u[0]);

  initial begin
    if (!$value$plusargs("dir=%s", folder)) $fatal(1, "tb_iglisma: plusarg +dir missing");
    dut.configure;

    jobs = $fopen({folder, "/jobs.txt"}, "r");
    if (jobs == 0) $fatal(1, "tb_iglisma: cannot read %s/jobs.txt", folder);
    summary = $fopen({folder, "/summary.txt"}, "w");
    if (summary == 0) $fatal(1, "tb_iglisma: cannot write in %s", folder);

    job = 0;
    read_job;
    while (fields == 34) begin
      if (record < 32 || record % 32 != 0)
        $fatal(1, "tb_iglisma: job %0d records %0d cycles, not a multiple of 32", job, record);

      // set the model and the stimulus
      dut.coefficients(a1, c2, a2);
      dut.second_stage(second, x2_ratio, v1_ratio, v2_ratio, c4, a4, gain3_db, gain4_db,
                       limit3_v, limit4_v, offset2_mv, hysteresis2_mv, pole3_mhz, pole4_mhz,
                       slew3_v_per_us, slew4_v_per_us, rc3_mhz, rc4_mhz);
      dut.start(x1_start, x2_start, settle + record);
      tone[0] = dc;
      tone[1] = amplitude;
      tone[2] = 2.0 * PI * bin / length;
      tone[3] = 0.0;
      reading[0] = from_file;
      replaying[0] = replay;
      watching[0] = watch;
      peak[1] = 0.0;
      peak[2] = 0.0;
      peak[3] = 0.0;
      peak[4] = 0.0;

      // read the input samples and DOUT bits of a job that has them
      inputs.delete();
      douts.delete();
      if (from_file) begin
        inputs_file = $fopen({folder, "/", inputs_name}, "r");
        if (inputs_file == 0) $fatal(1, "tb_iglisma: cannot read %s", inputs_name);
        for (count = 0; count < settle + record; count = count + 1) begin
          if ($fscanf(inputs_file, "%f", value) != 1)
            $fatal(1, "tb_iglisma: %s ends before sample %0d", inputs_name, count);
          inputs.push_back(value);
        end
        $fclose(inputs_file);
      end
      if (replay) begin
        dout_file = $fopen({folder, "/", dout_name}, "r");
        if (dout_file == 0) $fatal(1, "tb_iglisma: cannot read %s", dout_name);
        for (count = 0; count < settle + record; count = count + 1) begin
          if ($fscanf(dout_file, "%d", level) != 1 || (level != 0 && level != 1))
            $fatal(1, "tb_iglisma: %s has no bit %0d", dout_name, count);
          douts.push_back(level);
        end
        $fclose(dout_file);
      end
      bits_file = $fopen($sformatf("%s/%0d.bits", folder, job), "w");
      if (second) bits2_file = $fopen($sformatf("%s/%0d.bits2", folder, job), "w");
      if (watch > 1) states_file = $fopen($sformatf("%s/%0d.states", folder, job), "w");

      // settle without recording
      // The loops count cycles in tone[3], because Icarus runs real comparisons faster than
      // repeat and integer loops.
      ends[0] = settle;
      while (tone[3] < ends[0]) begin
        `NEXT_CYCLE
      end

      // record DOUT 32 bits to a line, first bit highest, and the states if watched
      dut.clipped[0] = 0.0;
      ends[0] = settle + record;
      while (tone[3] < ends[0]) begin
        word[0] = 0.0;
        word2[0] = 0.0;
        ends[1] = tone[3] + 32.0;
        while (tone[3] < ends[1]) begin
          `NEXT_CYCLE
          word[0] = word[0] + word[0] + dut.dout[0];
          if (second) begin
            word2[0] = word2[0] + word2[0] + dut.dout2[0];
            if (dut.x[3] > peak[3]) peak[3] = dut.x[3];
            if (-dut.x[3] > peak[3]) peak[3] = -dut.x[3];
            if (dut.x[4] > peak[4]) peak[4] = dut.x[4];
            if (-dut.x[4] > peak[4]) peak[4] = -dut.x[4];
          end
          if (watching[0] > 0.0) begin
            if (dut.x[1] > peak[1]) peak[1] = dut.x[1];
            if (-dut.x[1] > peak[1]) peak[1] = -dut.x[1];
            if (dut.x[2] > peak[2]) peak[2] = dut.x[2];
            if (-dut.x[2] > peak[2]) peak[2] = -dut.x[2];
            if (watching[0] > 1.0) $fwrite(states_file, "%.12e %.12e\n", dut.x[1], dut.x[2]);
          end
        end
        $fwrite(bits_file, "%0.0f\n", word[0]);
        if (second) $fwrite(bits2_file, "%0.0f\n", word2[0]);
      end

      // close the job
      $fclose(bits_file);
      if (second) $fclose(bits2_file);
      if (watch > 1) $fclose(states_file);
      $fwrite(summary, "%0d %0d %.12e %.12e %0.0f %.12e %.12e\n", job, record, peak[1], peak[2],
              dut.clipped[0], peak[3], peak[4]);
      job = job + 1;
      read_job;
    end
    if (fields != -1) $fatal(1, "tb_iglisma: unreadable line %0d of jobs.txt", job + 1);

    $fwrite(summary, "done %0d\n", job);
    $fclose(summary);
    $finish;
  end

endmodule
