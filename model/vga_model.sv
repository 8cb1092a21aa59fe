`timescale 1ps / 1ps

// Real-number model of the VGA, differential volts in and out. Every STEP_PS it delays vin by
// the present code's excess delay, adds seeded white input-referred noise of the present
// code, passes the sum through the offset loop's first-order high-pass and the chain's second-order low-pass of that code, and then
// through two gain stages, each limited by a tanh: the front (input stage and first cell) and
// the back (second and third cells and buffer). The input stage's gain follows the code at
// once, while the cells' gains follow the DAC's output, which settles exponentially towards
// the code's level. The DAC's map is a sawtooth, so the cells' gains are tabled against the
// level rather than the code. Parameters come from the file named by +vga_model_params=PATH, whose
// format is given in "Real-number model", section "Parameter file".
module vga_model #(
  parameter integer STEP_PS  = 10,
  parameter integer SEED     = 0,
  parameter real    OFFSET_V = 0.0
) (input real vin, input logic [4:0] code, output real vout);

  localparam real STEP = STEP_PS * 1.0e-12;
  localparam real PI = 3.14159265358979;
  localparam integer DELAY_SLOTS = 4096;

  // per code
  real gain_db [0:31];
  real f0_hz [0:31];
  real q [0:31];
  real fhp_hz [0:31];
  real front_db [0:31];
  real cell1_db [0:31];
  real limit1_v [0:31];
  real limit2_v [0:31];
  real noise_v_rthz [0:31];
  real vctrl_v [0:31];
  real delay_s [0:31];
  integer by_level [0:31];

  // global
  real reference_hz;
  real offset_v;
  real dac_tau_s;

  // coefficients of the present code
  real shape;
  real hp_b, hp_a;
  real lp_b0, lp_b1, lp_b2, lp_a1, lp_a2;
  real sigma;
  real own_first, own_rest;
  integer delay_steps;
  integer active;

  // states
  real x1, hp1;
  real u1, u2, lp1, lp2;
  real vctrl, settle;
  real history [0:DELAY_SLOTS-1];
  integer head;
  integer seed;

  initial vout = 0.0;

  // parameter file
  task automatic read_params;
    reg [8*1024-1:0] path;
    reg [8*1024-1:0] line;
    reg [8*64-1:0] key;
    reg [8*64-1:0] junk;
    integer fd, count, number, index, given;
    real value, gain, f0, quality, fhp, front, cell1, limit1, limit2, noise, level, delay;
    reg [31:0] seen;
    reg [2:0] globals;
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
          given = $sscanf(line, "%s %d %f %f %f %f %f %f %f %f %f %f %f %s", key, index, gain, f0, quality, fhp,
                          front, cell1, limit1, limit2, noise, level, delay, junk);
          if (given != 13 || index < 0 || index > 31)
            $fatal(1, "vga_model: %0s line %0d: garbled code line", path, number);
          if (seen[index])
            $fatal(1, "vga_model: %0s line %0d: code %0d given twice", path, number, index);
          if (f0 <= 0.0 || quality <= 0.0 || fhp <= 0.0 || f0 * STEP > 0.05)
            $fatal(1, "vga_model: %0s line %0d: code %0d has an unusable pole", path, number, index);
          if (limit1 <= 0.0 || limit2 <= 0.0 || noise < 0.0)
            $fatal(1, "vga_model: %0s line %0d: code %0d has a limit or noise out of range", path, number, index);
          if (delay < 0.0 || delay / STEP > DELAY_SLOTS - 1)
            $fatal(1, "vga_model: %0s line %0d: code %0d has a delay out of range", path, number, index);
          seen[index] = 1'b1;
          gain_db[index] = gain;
          f0_hz[index] = f0;
          q[index] = quality;
          fhp_hz[index] = fhp;
          front_db[index] = front;
          cell1_db[index] = cell1;
          limit1_v[index] = limit1;
          limit2_v[index] = limit2;
          noise_v_rthz[index] = noise;
          vctrl_v[index] = level;
          delay_s[index] = delay;
        end
        else begin
          given = $sscanf(line, "%s %f %s", key, value, junk);
          if (given != 2)
            $fatal(1, "vga_model: %0s line %0d: garbled line", path, number);
          case (key)
            "reference_hz": begin reference_hz = value; index = 0; end
            "offset_v": begin offset_v = value; index = 1; end
            "dac_tau_s": begin dac_tau_s = value; index = 2; end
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
      if (globals != 3'b111)
        $fatal(1, "vga_model: %0s lacks reference_hz, offset_v or dac_tau_s", path);
      if (reference_hz <= 0.0 || dac_tau_s <= 0.0)
        $fatal(1, "vga_model: %0s has a reference or DAC time constant out of range", path);
      for (index = 0; index < 32; index = index + 1)
        if (vctrl_v[index] < 0.0)
          $fatal(1, "vga_model: %0s: the DAC level of code %0d is below zero", path, index);
      sort_levels;
    end
  endtask

  // codes in the order of their DAC levels, equal levels in the order of the code
  task automatic sort_levels;
    integer i, j, held;
    begin
      for (i = 0; i < 32; i = i + 1)
        by_level[i] = i;
      for (i = 1; i < 32; i = i + 1) begin
        held = by_level[i];
        j = i - 1;
        while (j >= 0 && vctrl_v[by_level[j]] > vctrl_v[held]) begin
          by_level[j + 1] = by_level[j];
          j = j - 1;
        end
        by_level[j + 1] = held;
      end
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

  // The instance's own name goes into its seed, so two instances never share their noise.
  function automatic integer name_hash(input string name);
    integer i, hash;
    begin
      hash = 5381;
      for (i = 0; i < name.len(); i = i + 1)
        hash = hash * 33 + name[i];
      return hash;
    end
  endfunction

  // coefficients of one code
  // The low-pass is the bilinear transform prewarped at f0, the high-pass the plain one, since
  // its corner sits five decades below the step rate. The shape is scaled to unity at the
  // reference frequency, so the stage gains alone set the code's gain there.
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
      shape = 1.0 / (lp_mag * hp_mag);

      // white noise over the step's Nyquist band, so its density is the file's
      sigma = noise_v_rthz[index] * $sqrt(1.0 / (2.0 * STEP));
      delay_steps = $rtoi(delay_s[index] / STEP + 0.5);
      table_gains(vctrl_v[index], own_first, own_rest);
      active = index;
    end
  endtask

  // back's gain in dB at one code, the code's gain less the front's
  function automatic real rest_db(input integer index);
    rest_db = gain_db[index] - front_db[index] - cell1_db[index];
  endfunction

  // cells' gains in dB at a DAC level, linear between neighbouring levels of the table
  // Codes on one tap give a span of zero, which counts as a step at that level.
  task automatic table_gains(input real level, output real first, output real rest);
    integer k, low, high;
    real span, share;
    begin
      k = 0;
      while (k < 30 && level > vctrl_v[by_level[k + 1]])
        k = k + 1;
      low = by_level[k];
      high = by_level[k + 1];
      span = vctrl_v[high] - vctrl_v[low];
      share = span > 1.0e-9 ? (level - vctrl_v[low]) / span : 1.0;
      if (share < 0.0) share = 0.0;
      if (share > 1.0) share = 1.0;
      first = cell1_db[low] + share * (cell1_db[high] - cell1_db[low]);
      rest = rest_db(low) + share * (rest_db(high) - rest_db(low));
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
    real x, hp, lp, y, first_db, back_db, front_gain, rest_gain, v1;
    integer base, slot;
    reg warned;

    read_params;
    if (!$value$plusargs("vga_model_seed=%d", base))
      base = 1;
    seed = base + 7919 * SEED + name_hash($sformatf("%m"));
    settle = 1.0 - $exp(-STEP / dac_tau_s);

    active = -1;
    warned = 0;
    x1 = 0.0;
    hp1 = 0.0;
    u1 = 0.0;
    u2 = 0.0;
    lp1 = 0.0;
    lp2 = 0.0;
    head = 0;
    for (slot = 0; slot < DELAY_SLOTS; slot = slot + 1)
      history[slot] = 0.0;
    forever begin
      #(STEP_PS);

      if ($isunknown(code)) begin
        if (!warned)
          $error("vga_model: code is unknown at %0t ps, the last known code is held", $time);
        warned = 1;
      end
      else begin
        warned = 0;
        if (active < 0)
          vctrl = vctrl_v[code];
        if (code != active)
          set_code(code);
      end

      if (active < 0)
        vout = offset_v + OFFSET_V;
      else begin
        history[head] = vin;
        x = history[(head - delay_steps + DELAY_SLOTS) % DELAY_SLOTS];
        head = (head + 1) % DELAY_SLOTS;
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
        y = shape * lp;

        // DAC settling, then the two limited stages
        // The table's move from the code's own level is added to the code's own gains, so a
        // settled code gives exactly its gain even where codes share a tap.
        vctrl = vctrl + settle * (vctrl_v[active] - vctrl);
        table_gains(vctrl, first_db, back_db);
        first_db = cell1_db[active] + first_db - own_first;
        back_db = rest_db(active) + back_db - own_rest;
        front_gain = $pow(10.0, (front_db[active] + first_db) / 20.0);
        rest_gain = $pow(10.0, back_db / 20.0);
        v1 = limit1_v[active] * $tanh(front_gain * y / limit1_v[active]);
        vout = limit2_v[active] * $tanh(rest_gain * v1 / limit2_v[active]) + offset_v + OFFSET_V;
      end
    end
  end

endmodule
