// Self-checking testbench of gain_sequencer driving vga_model
`timescale 1ps/1ps

module sequencer_tb;

  localparam int  STEPS     = 8;
  localparam time PERIOD    = 5000;
  localparam int  IDLE_CODE = 31;
  localparam int  SHOTS     = 40;
  localparam int  SHORT_SHOT_PHASES = 16;

  // gain check: pulse level at the output, and the allowed error
  localparam real OUTPUT_LEVEL = 0.1;
  localparam real GAIN_TOLERANCE_DB = 1.0;
  localparam real PI = 3.14159265358979;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       shot = 1'b0;
  logic       table_write = 1'b0;
  logic [2:0] table_step = '0;
  logic [4:0] table_code = '0;
  logic [7:0] table_dwell = '0;
  logic [4:0] code;
  logic       busy;

  real vin = 0.0;
  real vout;

  int failures = 0;
  int checks = 0;
  int missed_short_shots = 0;
  int busy_starts = 0;

  gain_sequencer dut (
    .clk(clk), .rst_n(rst_n), .shot(shot),
    .table_write(table_write), .table_step(table_step),
    .table_code(table_code), .table_dwell(table_dwell),
    .code(code), .busy(busy)
  );

  vga_model chain (.vin(vin), .code(code), .vout(vout));

  always #(PERIOD / 2) clk = ~clk;

  task automatic fail(input string message);
    failures++;
    $display("FAIL %0t ps: %s", $time, message);
  endtask

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) fail(message);
  endtask

  // per code: gain, high-pass corner, the gains ahead of the first limit and its two limits,
  // from the model's own parameter file
  real gain_db [32];
  real high_pass_hz [32];
  real front_db [32];
  real limit1_v [32];
  real limit2_v [32];

  task automatic read_model_params();
    string path, line;
    integer fd, index, count;
    real gain, f0, quality, corner, front, cell1, limit1, limit2, noise, level;
    bit found [32];

    for (int c = 0; c < 32; c++) found[c] = 0;
    if (!$value$plusargs("vga_model_params=%s", path)) begin
      fail("no +vga_model_params given");
      return;
    end
    fd = $fopen(path, "r");
    if (fd == 0) begin
      fail($sformatf("cannot open %s", path));
      return;
    end
    while (!$feof(fd)) begin
      if ($fgets(line, fd) == 0) break;
      if ($sscanf(line, "code %d %f %f %f %f %f %f %f %f %f %f", index, gain, f0, quality, corner,
                  front, cell1, limit1, limit2, noise, level) == 11) begin
        if (index < 0 || index > 31 || corner <= 0.0 || limit1 <= 0.0 || limit2 <= 0.0)
          fail($sformatf("%s: unusable line %s", path, line));
        else begin
          gain_db[index] = gain;
          high_pass_hz[index] = corner;
          front_db[index] = front + cell1;
          limit1_v[index] = limit1;
          limit2_v[index] = limit2;
          found[index] = 1;
        end
      end
    end
    $fclose(fd);
    count = 0;
    for (int c = 0; c < 32; c++) count += found[c];
    if (count != 32) fail($sformatf("%s gives %0d codes, not 32", path, count));
  endtask

  // an output that the linear chain would put at linear, through the model's two limits
  function automatic real limited(input real linear, input int code);
    real rest, first;
    rest = $pow(10.0, (gain_db[code] - front_db[code]) / 20.0);
    first = limit1_v[code] * $tanh(linear / rest / limit1_v[code]);
    return limit2_v[code] * $tanh(rest * first / limit2_v[code]);
  endfunction

  // cycle-level reference
  int ref_code, ref_busy, ref_step, ref_left;
  int ref_shadow_code [STEPS], ref_shadow_dwell [STEPS];
  int ref_active_code [STEPS], ref_active_dwell [STEPS];
  int ref_reset_edges;
  bit ref_shot_rose;
  bit [2:0] shot_history;

  // A rising edge of the shot counts however short the shot is.
  always @(posedge shot) ref_shot_rose = 1;

  function automatic int default_code(input int step);
    return 3 + 4 * step;
  endfunction

  function automatic int at_least_one(input int cycles);
    return (cycles == 0) ? 1 : cycles;
  endfunction

  function automatic int first_dwell(input int cycles);
    return (cycles > 3) ? cycles - 3 : 1;
  endfunction

  // The reset is released two edges after rst_n rises.
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n || ref_reset_edges < 2) begin
      ref_reset_edges = rst_n ? ref_reset_edges + 1 : 0;
      shot_history = '0;
      ref_shot_rose = 0;
      ref_code = IDLE_CODE;
      ref_busy = 0;
      ref_step = 0;
      ref_left = 0;
      for (int s = 0; s < STEPS; s++) begin
        ref_shadow_code[s] = default_code(s);
        ref_shadow_dwell[s] = 12;
        ref_active_code[s] = default_code(s);
        ref_active_dwell[s] = 12;
      end
    end else begin
      // a shot that rose two edges ago starts a sequence
      if (shot_history[1] && !shot_history[2]) begin
        for (int s = 0; s < STEPS; s++) begin
          ref_active_code[s] = ref_shadow_code[s];
          ref_active_dwell[s] = ref_shadow_dwell[s];
        end
        ref_step = 0;
        ref_left = first_dwell(ref_shadow_dwell[0]);
        ref_busy = 1;
        ref_code = ref_shadow_code[0];
      end else if (ref_busy) begin
        if (ref_left > 1) ref_left--;
        else if (ref_step == STEPS - 1) begin
          ref_busy = 0;
          ref_code = IDLE_CODE;
        end else begin
          ref_step++;
          ref_left = at_least_one(ref_active_dwell[ref_step]);
          ref_code = ref_active_code[ref_step];
        end
      end
      shot_history = {shot_history[1:0], ref_shot_rose};
      ref_shot_rose = 0;
      if (table_write) begin
        ref_shadow_code[table_step] = table_code;
        ref_shadow_dwell[table_step] = table_dwell;
      end
    end
  end

  // outputs against the reference, mid-cycle
  always @(negedge clk) begin
    checks++;
    if ($isunknown(code) || $isunknown(busy) || code != ref_code || busy != ref_busy)
      fail($sformatf("code %0d busy %b, reference code %0d busy %0d", code, busy, ref_code, ref_busy));
  end

  // table of the sequence under test
  int codes [STEPS], dwells [STEPS];

  // code changes and the end of busy, as seen at the outputs
  time change_time [$];
  int  change_code [$];
  time busy_end;

  always @(code) begin
    change_time.push_back($time);
    change_code.push_back(code);
  end

  always @(negedge busy) busy_end = $time;
  always @(posedge busy) busy_starts++;

  task automatic clear_changes();
    change_time.delete();
    change_code.delete();
    busy_end = 0;
  endtask

  // The first cycles cover the shot's latency, before busy is asserted.
  task automatic wait_idle();
    repeat (4) @(negedge clk);
    while (busy !== 1'b0) @(negedge clk);
    repeat (4) @(negedge clk);
  endtask

  // A shot starting at a phase after a rising edge; returns its start time and
  // the first edge that samples it.
  task automatic fire(input time phase, input time width, output time start, output time first_edge);
    @(posedge clk);
    first_edge = $time + PERIOD;
    #(phase);
    start = $time;
    shot = 1'b1;
    #(width);
    shot = 1'b0;
  endtask

  task automatic write_step(input int step, input int step_code, input int dwell);
    @(negedge clk);
    table_write = 1'b1;
    table_step = step;
    table_code = step_code;
    table_dwell = dwell;
    @(negedge clk);
    table_write = 1'b0;
  endtask

  // Expected step starts from the first edge that samples the shot: two edges
  // to the first code, then each step's dwell, step 0 less three cycles.
  task automatic expect_sequence(input string name, input time first_edge, input int from_index);
    time start;
    int cycles;

    start = first_edge + 2 * PERIOD;
    for (int s = 0; s < STEPS; s++) begin
      cycles = (s == 0) ? first_dwell(dwells[0]) : at_least_one(dwells[s]);
      if (from_index + s >= change_code.size())
        fail($sformatf("%s: step %0d never started", name, s));
      else begin
        check(change_code[from_index + s] == codes[s],
              $sformatf("%s: step %0d code %0d, expected %0d", name, s, change_code[from_index + s], codes[s]));
        check(change_time[from_index + s] == start,
              $sformatf("%s: step %0d at %0t ps, expected %0t ps", name, s, change_time[from_index + s], start));
      end
      start += cycles * PERIOD;
    end
    check(busy_end == start, $sformatf("%s: busy ended at %0t ps, expected %0t ps", name, busy_end, start));
    check(code == IDLE_CODE && busy == 1'b0,
          $sformatf("%s: after the sequence code %0d busy %b, expected idle", name, code, busy));
  endtask

  // default ramp: eight steps within 500 ns, step k at k * 60 ns to one cycle, end by 480 ns
  task automatic check_default_ramp(input string name, input time shot_time, input int from_index);
    time offset;

    check(change_code.size() - from_index == STEPS,
          $sformatf("%s: %0d code changes, expected %0d", name, change_code.size() - from_index, STEPS));
    for (int s = 1; s < STEPS && from_index + s < change_time.size(); s++) begin
      offset = change_time[from_index + s] - shot_time;
      check(offset > s * 60000 - PERIOD && offset <= s * 60000,
            $sformatf("%s: step %0d starts %0t ps after the shot, not within a cycle of %0d ns", name, s, offset, s * 60));
    end
    if (change_time.size() >= from_index + STEPS)
      check(change_time[from_index + STEPS - 1] - shot_time < 500000,
            $sformatf("%s: eighth step %0t ps after the shot", name, change_time[from_index + STEPS - 1] - shot_time));
    check(busy_end > shot_time && busy_end - shot_time <= 480000,
          $sformatf("%s: ramp ended %0t ps after the shot", name, busy_end - shot_time));
  endtask

  // The offset loop's high-pass at the output, relative to the code's gain, for
  // a step up at rise and a step down of twice the size at fall.
  function automatic real high_pass(input time now, input time rise, input time fall, input real tau);
    real response;
    response = $exp(real'(now - rise) / -tau);
    if (now > fall) response -= 2.0 * $exp(real'(now - fall) / -tau);
    return response;
  endfunction

  // One doublet (up, then down by twice as much) in each step, so that the
  // offset loop keeps no charge from step to step. The expected levels take in
  // the high-pass droop and the two limits, from the same file. Each doublet
  // starts 10 ns into its step, where the model's DAC has settled.
  task automatic check_gains(input string name, input time first_edge);
    time start, rise, fall;
    real amplitude, tau, gain, up, down, expected_up, expected_down, measured_db, expected_db;
    int expected_code;

    start = first_edge + 2 * PERIOD;
    for (int s = 0; s < STEPS; s++) begin
      if (start + 10000 < $time) begin
        fail($sformatf("%s: step %0d began before its pulse could be placed", name, s));
        return;
      end
      #(start + 10000 - $time);
      expected_code = ref_code;
      gain = $pow(10.0, gain_db[expected_code] / 20.0);
      amplitude = OUTPUT_LEVEL / gain;
      tau = 1.0e12 / (2.0 * PI * high_pass_hz[expected_code]);

      // 200 ps edges
      rise = $time + 100;
      for (int i = 1; i <= 20; i++) begin
        vin = amplitude * i / 20.0;
        #10;
      end
      #2000;
      up = 0.0;
      expected_up = 0.0;
      repeat (20) begin
        #100;
        up += vout;
        expected_up += limited(OUTPUT_LEVEL * high_pass($time, rise, rise + 1000000, tau), expected_code);
      end

      fall = $time + 200;
      for (int i = 19; i >= -20; i--) begin
        vin = amplitude * i / 20.0;
        #10;
      end
      #2000;
      down = 0.0;
      expected_down = 0.0;
      repeat (20) begin
        #100;
        down += vout;
        expected_down += limited(OUTPUT_LEVEL * high_pass($time, rise, fall, tau), expected_code);
      end
      for (int i = -19; i <= 0; i++) begin
        vin = amplitude * i / 20.0;
        #10;
      end

      check(code == expected_code, $sformatf("%s: code %0d during the pulse of step %0d", name, code, s));
      expected_db = 20.0 * $log10((expected_up - expected_down) / 20.0 / (2.0 * amplitude));
      if (up - down <= 0.0)
        fail($sformatf("%s: step %0d, no output pulse (%g V)", name, s, (up - down) / 20.0));
      else begin
        measured_db = 20.0 * $log10((up - down) / 20.0 / (2.0 * amplitude));
        $display("gain %0t ps: %s, step %0d, code %0d: %.3f dB, expected %.3f dB",
                 $time, name, s, expected_code, measured_db, expected_db);
        check(measured_db > expected_db - GAIN_TOLERANCE_DB && measured_db < expected_db + GAIN_TOLERANCE_DB,
              $sformatf("%s: step %0d code %0d, gain %.2f dB, expected %.2f dB (table %.2f dB)",
                        name, s, expected_code, measured_db, expected_db, gain_db[expected_code]));
      end

      start += ((s == 0) ? first_dwell(dwells[0]) : at_least_one(dwells[s])) * PERIOD;
    end
  endtask

  localparam int RAMP = 0;
  localparam int TABLE_ONE = 1;
  localparam int TABLE_TWO = 2;

  task automatic use_table(input int which);
    for (int s = 0; s < STEPS; s++) begin
      case (which)
        TABLE_ONE: begin
          codes[s] = (s * 9 + 7 * (s % 2)) % 32;
          dwells[s] = (s == 0) ? 10 : 4 + (s * 5) % 7;
        end
        TABLE_TWO: begin
          codes[s] = (28 - 11 * s + 64) % 32;
          dwells[s] = (s % 3 == 1) ? s : 0;
        end
        default: begin
          codes[s] = default_code(s);
          dwells[s] = 12;
        end
      endcase
    end
  endtask

  task automatic write_table(input int which);
    use_table(which);
    for (int s = 0; s < STEPS; s++) write_step(s, codes[s], dwells[s]);
  endtask

  initial begin
    time shot_time, first_edge, phase;
    int seed;
    int from_index;

    seed = 20251;
    use_table(RAMP);
    read_model_params();

    // reset, asserted before the model's first step
    #1 rst_n = 1'b0;
    #(3 * PERIOD + 1300);
    check(code == IDLE_CODE && busy == 1'b0, $sformatf("in reset: code %0d busy %b", code, busy));
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    check(code == IDLE_CODE && busy == 1'b0, $sformatf("after reset: code %0d busy %b", code, busy));

    // default ramp at seeded phases
    for (int n = 0; n < SHOTS; n++) begin
      phase = 1 + $urandom(seed) % (PERIOD - 1);
      seed++;
      wait_idle();
      clear_changes();
      fire(phase, 10000, shot_time, first_edge);
      if (n < 2) check_gains($sformatf("gain, ramp %0d", n), first_edge);
      wait_idle();
      expect_sequence($sformatf("ramp %0d, phase %0t ps", n, phase), first_edge, 0);
      check_default_ramp($sformatf("ramp %0d, phase %0t ps", n, phase), shot_time, 0);
    end

    // restart: a second shot during step 3 starts over at step 0
    for (int n = 0; n < 4; n++) begin
      wait_idle();
      clear_changes();
      fire(1700 + 600 * n, 20000, shot_time, first_edge);

      // second shot 200 ns after the edge before the first, inside step 3
      #(200000 - 20000 - (1700 + 600 * n));
      from_index = change_code.size();
      check(ref_step == 3, $sformatf("restart %0d: second shot in step %0d, not 3", n, ref_step));
      fire(900 + 900 * n, 20000, shot_time, first_edge);
      wait_idle();
      check(from_index == 4, $sformatf("restart %0d: %0d code changes before the second shot", n, from_index));
      expect_sequence($sformatf("restart %0d", n), first_edge, from_index);
      check_default_ramp($sformatf("restart %0d", n), shot_time, from_index);
    end

    // shadow table: writes while idle wait for the next shot
    wait_idle();
    write_table(TABLE_ONE);
    clear_changes();
    repeat (20) @(negedge clk);
    check(change_code.size() == 0 && code == IDLE_CODE && busy == 1'b0, "shadow: table writes moved the code");
    fire(2100, 10000, shot_time, first_edge);
    check_gains("gain, table one", first_edge);
    wait_idle();
    expect_sequence("table one", first_edge, 0);

    // shadow table: writes during a sequence leave it alone
    clear_changes();
    fire(3300, 5000, shot_time, first_edge);
    write_table(TABLE_TWO);
    check(busy == 1'b1, "shadow: sequence ended before the writes did");
    wait_idle();
    use_table(TABLE_ONE);
    expect_sequence("table one, written during its run", first_edge, 0);

    // zero dwells, loaded by this shot
    use_table(TABLE_TWO);
    clear_changes();
    fire(4100, 20000, shot_time, first_edge);
    wait_idle();
    expect_sequence("table two, zero dwells", first_edge, 0);

    // back to the default ramp
    write_table(RAMP);
    wait_idle();

    // one-cycle shots at seeded phases
    for (int n = 0; n < 8; n++) begin
      phase = 1 + $urandom(seed) % (PERIOD - 1);
      seed++;
      wait_idle();
      clear_changes();
      fire(phase, PERIOD, shot_time, first_edge);
      wait_idle();
      expect_sequence($sformatf("one-cycle shot %0d", n), first_edge, 0);
      check_default_ramp($sformatf("one-cycle shot %0d", n), shot_time, 0);
    end

    // 2 ns shots at evenly spread phases, most of which no clock edge samples
    for (int n = 0; n < SHORT_SHOT_PHASES; n++) begin
      phase = (2 * n + 1) * PERIOD / (2 * SHORT_SHOT_PHASES);
      wait_idle();
      clear_changes();
      busy_starts = 0;
      fire(phase, 2000, shot_time, first_edge);
      wait_idle();
      if (busy_starts == 0 && change_code.size() == 0) begin
        missed_short_shots++;
        fail($sformatf("2 ns shot at phase %0t ps started no sequence", phase));
      end else begin
        expect_sequence($sformatf("2 ns shot at phase %0t ps", phase), first_edge, 0);
        check_default_ramp($sformatf("2 ns shot at phase %0t ps", phase), shot_time, 0);
      end
    end

    $display("sequencer_tb: %0d checks", checks);
    $display("short_shot_phases = %0d", SHORT_SHOT_PHASES);
    $display("missed_short_shots = %0d", missed_short_shots);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #50_000_000;
    $display("sequencer_tb: time-out");
    $fatal(1);
  end

endmodule
