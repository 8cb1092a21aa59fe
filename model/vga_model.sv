`timescale 1ps / 1ps

// Real-number model of the VGA, differential volts in and out. Every 10 ps it adds seeded
// white input-referred noise to vin, passes the sum through the offset loop's first-order
// high-pass and the chain's second-order low-pass of the present code, scales it to the
// code's gain and limits it with a tanh before the static output offset is added.
// Parameters come from the file named by +vga_model_params=PATH, whose format is given in
// "Real-number model", section "Parameter file". A code change takes effect on the next
// step, and the DAC's own settling is not modelled.
module vga_model (input real vin, input logic [4:0] code, output real vout);

  localparam integer STEP_PS = 10;
  localparam real STEP = STEP_PS * 1.0e-12;
  localparam real PI = 3.14159265358979;

  // parameters, per code and global
  real gain_db [0:31];
  real f0_hz [0:31];
  real q [0:31];
  real fhp_hz [0:31];
  real reference_hz;
  real limit_v;
  real noise_v_rthz;
  real offset_v;

  // coefficients of the present code
  real scale;
  real hp_b, hp_a;
  real lp_b0, lp_b1, lp_b2, lp_a1, lp_a2;
  integer active;

  // filter states
  real x1, hp1;
  real u1, u2, lp1, lp2;
  real sigma;
  integer seed;

  initial vout = 0.0;

  // parameter file
  task automatic read_params;
    reg [8*1024-1:0] path;
    reg [8*1024-1:0] line;
    reg [8*64-1:0] key;
    reg [8*64-1:0] junk;
    integer fd, count, number, index, given;
    real value, gain, f0, quality, fhp;
    reg [31:0] seen;
    reg [3:0] globals;
    begin
      if (!$value$plusargs("vga_model_params=%s", path))
        $fatal(1, "vga_model: no +vga_model_params=PATH");
      fd = $fopen(path, "r");
      if (fd == 0)
        $fatal(1, "vga_model: cannot open %0s", path);
      seen = 0;
      globals = 0;
      number = 0;
      while (!$feof(fd)) begin
        line = 0;
        count = $fgets(line, fd);
        number = number + 1;
        key = 0;
        if (count == 0 || $sscanf(line, "%s", key) != 1 || is_comment(line))
          ;
        else if (key == "code") begin
          given = $sscanf(line, "%s %d %f %f %f %f %s", key, index, gain, f0, quality, fhp, junk);
          if (given != 6 || index < 0 || index > 31)
            $fatal(1, "vga_model: %0s line %0d: garbled code line", path, number);
          if (seen[index])
            $fatal(1, "vga_model: %0s line %0d: code %0d given twice", path, number, index);
          if (f0 <= 0.0 || quality <= 0.0 || fhp <= 0.0 || f0 * STEP > 0.05)
            $fatal(1, "vga_model: %0s line %0d: code %0d has an unusable pole", path, number, index);
          seen[index] = 1'b1;
          gain_db[index] = gain;
          f0_hz[index] = f0;
          q[index] = quality;
          fhp_hz[index] = fhp;
        end
        else begin
          given = $sscanf(line, "%s %f %s", key, value, junk);
          if (given != 2)
            $fatal(1, "vga_model: %0s line %0d: garbled line", path, number);
          case (key)
            "reference_hz": begin reference_hz = value; index = 0; end
            "limit_v": begin limit_v = value; index = 1; end
            "noise_v_rthz": begin noise_v_rthz = value; index = 2; end
            "offset_v": begin offset_v = value; index = 3; end
            default: $fatal(1, "vga_model: %0s line %0d: unknown key", path, number);
          endcase
          if (globals[index])
            $fatal(1, "vga_model: %0s line %0d: key given twice", path, number);
          globals[index] = 1'b1;
        end
      end
      $fclose(fd);
      if (seen != 32'hffffffff)
        $fatal(1, "vga_model: %0s lacks codes (given %b)", path, seen);
      if (globals != 4'b1111)
        $fatal(1, "vga_model: %0s lacks reference_hz, limit_v, noise_v_rthz or offset_v", path);
      if (reference_hz <= 0.0 || limit_v <= 0.0 || noise_v_rthz < 0.0)
        $fatal(1, "vga_model: %0s has a reference, limit or noise out of range", path);
    end
  endtask

  // a line that holds only blanks after a leading '#'
  function automatic is_comment(input reg [8*1024-1:0] text);
    integer i;
    reg found;
    begin
      found = 0;
      is_comment = 0;
      for (i = 1023; i >= 0 && !found; i = i - 1)
        if (text[8*i +: 8] != 0 && text[8*i +: 8] != " " && text[8*i +: 8] != "\t") begin
          found = 1;
          is_comment = text[8*i +: 8] == "#";
        end
    end
  endfunction

  // coefficients of one code
  // The low-pass is the bilinear transform prewarped at f0, the high-pass the plain one, since
  // its corner sits five decades below the step rate. The scale puts the analog response
  // exactly on the code's gain at the reference frequency.
  task automatic set_code(input integer index);
    real w0, wh, wr, k, k0, a0, x, lp_mag, hp_mag;
    begin
      w0 = 2.0 * PI * f0_hz[index];
      wh = 2.0 * PI * fhp_hz[index];
      wr = 2.0 * PI * reference_hz;

      k = 2.0 / STEP;
      hp_b = k / (k + wh);
      hp_a = (k - wh) / (k + wh);

      k0 = w0 / $tan(w0 * STEP / 2.0);
      a0 = k0 * k0 + k0 * w0 / q[index] + w0 * w0;
      lp_b0 = w0 * w0 / a0;
      lp_b1 = 2.0 * lp_b0;
      lp_b2 = lp_b0;
      lp_a1 = (2.0 * w0 * w0 - 2.0 * k0 * k0) / a0;
      lp_a2 = (k0 * k0 - k0 * w0 / q[index] + w0 * w0) / a0;

      x = wr / w0;
      lp_mag = 1.0 / $sqrt((1.0 - x * x) * (1.0 - x * x) + x * x / (q[index] * q[index]));
      hp_mag = (wr / wh) / $sqrt(1.0 + (wr / wh) * (wr / wh));
      scale = $pow(10.0, gain_db[index] / 20.0) / (lp_mag * hp_mag);
      active = index;
    end
  endtask

  // one standard normal sample (Box-Muller), advancing the seed
  function real gaussian;
    input integer unused;
    real first, second;
    begin
      first = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
      second = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
      gaussian = $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * second);
    end
  endfunction

  initial begin : run
    real x, hp, lp, u;
    reg warned;

    read_params;
    if (!$value$plusargs("vga_model_seed=%d", seed))
      seed = 1;

    // white noise over the step's Nyquist band, so its density is the file's
    sigma = noise_v_rthz * $sqrt(1.0 / (2.0 * STEP));

    active = -1;
    warned = 0;
    x1 = 0.0;
    hp1 = 0.0;
    u1 = 0.0;
    u2 = 0.0;
    lp1 = 0.0;
    lp2 = 0.0;
    forever begin
      #(STEP_PS);

      if ($isunknown(code)) begin
        if (!warned)
          $error("vga_model: code is unknown at %0t ps, the last known code is held", $time);
        warned = 1;
      end
      else begin
        warned = 0;
        if (code != active)
          set_code(code);
      end

      if (active < 0)
        vout = offset_v;
      else begin
        x = vin;
        if (sigma > 0.0)
          x = x + sigma * gaussian(0);

        // offset loop high-pass
        hp = hp_b * (x - x1) + hp_a * hp1;
        x1 = x;
        hp1 = hp;

        // chain low-pass
        lp = lp_b0 * hp + lp_b1 * u1 + lp_b2 * u2 - lp_a1 * lp1 - lp_a2 * lp2;
        u2 = u1;
        u1 = hp;
        lp2 = lp1;
        lp1 = lp;

        // gain and output limit
        u = scale * lp;
        vout = limit_v * $tanh(u / limit_v) + offset_v;
      end
    end
  end

endmodule
