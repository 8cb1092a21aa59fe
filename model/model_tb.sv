`timescale 1ps / 1ps

// Sine into the model at one code, both ends written midway between its steps. The sine
// has one amplitude (+amplitude) or steps up segment by segment (+steps=FILE, one
// amplitude a line, each held for +segment_ns). With +source=FILE ('time value' lines,
// time rising) the input follows that wave instead, linear between its points.
module model_tb;

  localparam real PI = 3.14159265358979;

  real vin, vout;
  logic [4:0] code;
  real amplitude, frequency, level;
  real steps [0:63];
  real source_time [$], source_value [$];
  integer stop_ns, segment_ns, fd, chosen, count, segment, point;
  reg [8*1024-1:0] wave, steps_path, source_path;

  vga_model dut (.vin(vin), .code(code), .vout(vout));

  task automatic read_steps;
    integer file, found;
    real value;
    begin
      file = $fopen(steps_path, "r");
      if (file == 0)
        $fatal(1, "model_tb: cannot open %0s", steps_path);
      count = 0;
      found = $fscanf(file, "%f", value);
      while (found == 1) begin
        if (count == 64 || value < 0.0)
          $fatal(1, "model_tb: %0s holds more than 64 steps or a negative one", steps_path);
        steps[count] = value;
        count = count + 1;
        found = $fscanf(file, "%f", value);
      end
      if (!$feof(file))
        $fatal(1, "model_tb: %0s holds a line that is not an amplitude", steps_path);
      $fclose(file);
      if (count == 0)
        $fatal(1, "model_tb: %0s holds no amplitude", steps_path);
    end
  endtask

  task automatic read_source;
    integer file, found;
    real at, value;
    begin
      file = $fopen(source_path, "r");
      if (file == 0)
        $fatal(1, "model_tb: cannot open %0s", source_path);
      found = $fscanf(file, "%f %f", at, value);
      while (found == 2) begin
        if (source_time.size() > 0 && at <= source_time[source_time.size() - 1])
          $fatal(1, "model_tb: %0s has a time that does not rise", source_path);
        source_time.push_back(at);
        source_value.push_back(value);
        found = $fscanf(file, "%f %f", at, value);
      end
      if (!$feof(file))
        $fatal(1, "model_tb: %0s holds a line that is not 'time value'", source_path);
      $fclose(file);
      if (source_time.size() < 2)
        $fatal(1, "model_tb: %0s holds fewer than two points", source_path);
    end
  endtask

  // the source wave at time t, held at its ends
  function automatic real source_at(real t);
    real share;
    begin
      while (point < source_time.size() - 2 && source_time[point + 1] <= t)
        point = point + 1;
      if (t <= source_time[0])
        source_at = source_value[0];
      else if (t >= source_time[source_time.size() - 1])
        source_at = source_value[source_time.size() - 1];
      else begin
        share = (t - source_time[point]) / (source_time[point + 1] - source_time[point]);
        source_at = source_value[point] + share * (source_value[point + 1] - source_value[point]);
      end
    end
  endfunction

  initial begin
    point = 0;
    if (!$value$plusargs("code=%d", chosen) || !$value$plusargs("frequency=%f", frequency)
        || !$value$plusargs("stop_ns=%d", stop_ns) || !$value$plusargs("wave=%s", wave))
      $fatal(1, "model_tb: needs +code +frequency +stop_ns +wave, and +amplitude, +steps with +segment_ns or +source");
    if ($value$plusargs("source=%s", source_path)) begin
      read_source;
      count = 0;
      segment_ns = stop_ns + 1;
    end
    else if ($value$plusargs("steps=%s", steps_path)) begin
      if (!$value$plusargs("segment_ns=%d", segment_ns) || segment_ns <= 0)
        $fatal(1, "model_tb: +steps needs +segment_ns");
      read_steps;
    end
    else if ($value$plusargs("amplitude=%f", amplitude)) begin
      steps[0] = amplitude;
      count = 1;
      segment_ns = stop_ns + 1;
    end
    else
      $fatal(1, "model_tb: needs +amplitude or +steps");

    code = chosen;
    fd = $fopen(wave, "w");
    if (fd == 0)
      $fatal(1, "model_tb: cannot write %0s", wave);
    $fwrite(fd, "time vsrc vout\n");
    vin = 0.0;
    #5;
    while ($time < stop_ns * 1000) begin
      if (count == 0)
        vin = source_at($realtime * 1.0e-12);
      else begin
        segment = $time / (segment_ns * 1000);
        level = steps[(segment < count) ? segment : count - 1];
        vin = level * $sin(2.0 * PI * frequency * $realtime * 1.0e-12);
      end
      $fwrite(fd, "%.6e %.9e %.9e\n", $realtime * 1.0e-12, vin, vout);
      #10;
    end
    $fclose(fd);
    $finish;
  end

endmodule
