// gain_sequencer with one input and one output vector, for ngspice's d_cosim

`timescale 1ns / 1ps

module sequencer_cosim (
  input  logic [2:0] controls,  // rst_n, shot, clk
  output logic [4:0] code_n
);

  logic [4:0] code;
  logic       busy;

  // inverted, so that d_cosim's zero outputs at the operating point read as the reset code
  assign code_n = ~code;

  gain_sequencer sequencer (
    .clk         (controls[0]),
    .rst_n       (controls[2]),
    .shot        (controls[1]),
    .table_write (1'b0),
    .table_step  (3'd0),
    .table_code  (5'd0),
    .table_dwell (8'd0),
    .code        (code),
    .busy        (busy)
  );

endmodule
