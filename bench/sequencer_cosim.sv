// gain_sequencer with one input and one output vector, for ngspice's d_cosim

`timescale 1ns / 1ps

module sequencer_cosim (
  input  logic [2:0] controls,  // rst_n, shot, clk
  output logic [4:0] code_n
);

  // Step 7 of the default ramp ends on the idle code, where a dropped step would
  // not show, so the bench gives it a code of its own once the reset is over.
  localparam logic [2:0] LAST_STEP  = 3'd7;
  localparam logic [4:0] LAST_CODE  = 5'd30;
  localparam logic [7:0] LAST_DWELL = 8'd12;

  logic [4:0] code;
  logic       busy;
  logic [2:0] cycles;

  // inverted, so that d_cosim's zero outputs at the operating point read as the reset code
  assign code_n = ~code;

  // one write, a few cycles after the sequencer's own reset is released
  always_ff @(posedge controls[0] or negedge controls[2]) begin
    if (!controls[2])
      cycles <= '0;
    else if (cycles != 3'd7)
      cycles <= cycles + 1'b1;
  end

  gain_sequencer sequencer (
    .clk         (controls[0]),
    .rst_n       (controls[2]),
    .shot        (controls[1]),
    .table_write (cycles == 3'd4),
    .table_step  (LAST_STEP),
    .table_code  (LAST_CODE),
    .table_dwell (LAST_DWELL),
    .code        (code),
    .busy        (busy)
  );

endmodule
