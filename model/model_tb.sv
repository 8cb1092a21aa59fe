`timescale 1ps / 1ps

// Sine into the model at one code, both ends written midway between its steps
module model_tb;

  localparam real PI = 3.14159265358979;

  real vin, vout;
  logic [4:0] code;
  real amplitude, frequency;
  integer stop_ns, fd, chosen;
  reg [8*1024-1:0] wave;

  vga_model dut (.vin(vin), .code(code), .vout(vout));

  initial begin
    if (!$value$plusargs("code=%d", chosen) || !$value$plusargs("amplitude=%f", amplitude)
        || !$value$plusargs("frequency=%f", frequency) || !$value$plusargs("stop_ns=%d", stop_ns)
        || !$value$plusargs("wave=%s", wave))
      $fatal(1, "model_tb: needs +code +amplitude +frequency +stop_ns +wave");
    code = chosen;
    fd = $fopen(wave, "w");
    if (fd == 0)
      $fatal(1, "model_tb: cannot write %0s", wave);
    $fwrite(fd, "time vsrc vout\n");
    vin = 0.0;
    #5;
    while ($time < stop_ns * 1000) begin
      vin = amplitude * $sin(2.0 * PI * frequency * $realtime * 1.0e-12);
      $fwrite(fd, "%.6e %.9e %.9e\n", $realtime * 1.0e-12, vin, vout);
      #10;
    end
    $fclose(fd);
    $finish;
  end

endmodule
