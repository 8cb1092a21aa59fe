// gain_sequencer: time-gain control of the VGA's gain code.
//
// After each laser shot the sequencer walks the VGA through eight steps of a
// gain code and a dwell in clock cycles, so that late and weak returns see more
// gain, and then holds the idle code until the next shot. The shot sets a
// capture flop asynchronously, so a shot shorter than a clock period is kept,
// and the capture passes a two-stage synchroniser, which clears it. A shot during
// a sequence restarts it at step 0, and writes to the step table land in a shadow
// copy that the next shot loads.

`timescale 1ns / 1ps

module gain_sequencer #(
  parameter int         STEPS      = 8,
  parameter int         DWELL_BITS = 8,
  parameter logic [4:0] IDLE_CODE  = 5'd31
) (
  input  logic                      clk,
  input  logic                      rst_n,
  input  logic                      shot,

  input  logic                      table_write,
  input  logic [$clog2(STEPS)-1:0]  table_step,
  input  logic [4:0]                table_code,
  input  logic [DWELL_BITS-1:0]     table_dwell,

  output logic [4:0]                code,
  output logic                      busy
);

  localparam int STEP_BITS = $clog2(STEPS);

  // The code changes three cycles after the last clock edge before the shot: two
  // synchroniser stages and the code register, whose input the edge detector gates.
  // Step 0 gives these cycles back, so step k starts k dwells after the shot.
  localparam int SHOT_LATENCY = 3;

  // default ramp: codes 3 to 31 in steps of four, 12 cycles each
  function automatic logic [4:0] default_code(input int step);
    return 5'(3 + 4 * step);
  endfunction

  localparam logic [DWELL_BITS-1:0] DEFAULT_DWELL = DWELL_BITS'(12);

  // reset: asserted at once, released on the clock
  logic reset_meta, reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_n    <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n    <= reset_meta;
    end
  end

  // shot capture, synchroniser and edge detector
  logic shot_held, shot_meta, shot_sync, shot_seen;
  wire  start = shot_sync & ~shot_seen;

  // The shot sets the capture directly and wins over the clear, so a long shot
  // stays captured until it ends. A second shot that arrives while the clear is
  // still on joins the first one. The reset clears the capture on the clock,
  // because the shot is its only asynchronous input; the synchroniser is held in
  // reset until two edges after rst_n rises, so the capture is clean by then.
  always_ff @(posedge clk or posedge shot) begin
    if (shot)
      shot_held <= 1'b1;
    else if (shot_sync || !reset_n)
      shot_held <= 1'b0;
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      shot_meta <= 1'b0;
      shot_sync <= 1'b0;
      shot_seen <= 1'b0;
    end else begin
      shot_meta <= shot_held;
      shot_sync <= shot_meta;
      shot_seen <= shot_sync;
    end
  end

  // step tables: written in the shadow, loaded into the active copy at a shot
  logic [4:0]            shadow_code  [STEPS];
  logic [DWELL_BITS-1:0] shadow_dwell [STEPS];
  logic [4:0]            active_code  [STEPS];
  logic [DWELL_BITS-1:0] active_dwell [STEPS];

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      for (int step = 0; step < STEPS; step++) begin
        shadow_code[step]  <= default_code(step);
        shadow_dwell[step] <= DEFAULT_DWELL;
      end
    end else if (table_write) begin
      shadow_code[table_step]  <= table_code;
      shadow_dwell[table_step] <= table_dwell;
    end
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      for (int step = 0; step < STEPS; step++) begin
        active_code[step]  <= default_code(step);
        active_dwell[step] <= DEFAULT_DWELL;
      end
    end else if (start) begin
      for (int step = 0; step < STEPS; step++) begin
        active_code[step]  <= shadow_code[step];
        active_dwell[step] <= shadow_dwell[step];
      end
    end
  end

  // A dwell of zero is taken as one cycle.
  function automatic logic [DWELL_BITS-1:0] at_least_one(input logic [DWELL_BITS-1:0] cycles);
    return (cycles == '0) ? DWELL_BITS'(1) : cycles;
  endfunction

  // step 0 is shortened by the shot's latency, to no less than one cycle
  function automatic logic [DWELL_BITS-1:0] first_dwell(input logic [DWELL_BITS-1:0] cycles);
    return (cycles > DWELL_BITS'(SHOT_LATENCY)) ? cycles - DWELL_BITS'(SHOT_LATENCY) : DWELL_BITS'(1);
  endfunction

  // sequence
  logic [STEP_BITS-1:0]  step;
  logic [DWELL_BITS-1:0] remaining;
  wire                   last_step = (step == STEP_BITS'(STEPS - 1));

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      step      <= '0;
      remaining <= '0;
      busy      <= 1'b0;
      code      <= IDLE_CODE;
    end else if (start) begin
      step      <= '0;
      remaining <= first_dwell(shadow_dwell[0]);
      busy      <= 1'b1;
      code      <= shadow_code[0];
    end else if (busy) begin
      if (remaining > DWELL_BITS'(1)) begin
        remaining <= remaining - 1'b1;
      end else if (last_step) begin
        busy      <= 1'b0;
        code      <= IDLE_CODE;
      end else begin
        step      <= step + 1'b1;
        remaining <= at_least_one(active_dwell[step + 1'b1]);
        code      <= active_code[step + 1'b1];
      end
    end
  end

endmodule
