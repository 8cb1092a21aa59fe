`timescale 1ps / 1ps

// Sine into the model at one code, both ends written midway between its steps. The sine
// has one amplitude (+amplitude) or steps up segment by segment (+steps=FILE, one
// amplitude a line, each held for +segment_ns).
module model_tb;

  localparam real PI = 3.14159265358979;

  real vin, vout;
  logic [4:0] code;
  real amplitude, frequency, level;
  real steps [0:63];
  integer stop_ns, segment_ns, fd, chosen, count, segment;
  reg [8*1024-1:0] wave, steps_path;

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
      $fclose(file);
      if (count == 0)
        $fatal(1, "model_tb: %0s holds no amplitude", steps_path);
    end
  endtask

  initial begin
    if (!$value$plusargs("code=%d", chosen) || !$value$plusargs("frequency=%f", frequency)
        || !$value$plusargs("stop_ns=%d", stop_ns) || !$value$plusargs("wave=%s", wave))
      $fatal(1, "model_tb: needs +code +frequency +stop_ns +wave, and +amplitude or +steps with +segment_ns");
    if ($value$plusargs("steps=%s", steps_path)) begin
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
      segment = $time / (segment_ns * 1000);
      level = steps[(segment < count) ? segment : count - 1];
      vin = level * $sin(2.0 * PI * frequency * $realtime * 1.0e-12);
      $fwrite(fd, "%.6e %.9e %.9e\n", $realtime * 1.0e-12, vin, vout);
      #10;
    end
    $fclose(fd);
    $finish;
  end

endmodule
