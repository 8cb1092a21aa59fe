// Reset test of gain_sequencer: no output bit may be unknown from the first edge in reset
`timescale 1ps/1ps

module reset_tb;

  localparam time PERIOD = 5000;

  // Two copies start with unknown registers: one is reset with its clock
  // stopped, the other with its clock running through the reset.
  logic       clk_stopped = 1'b0;
  logic       clk_running = 1'b0;
  logic       run_stopped = 1'b0;
  logic       rst_n = 1'b1;
  logic       shot = 1'b0;
  logic       table_write = 1'b0;
  logic [2:0] table_step = '0;
  logic [4:0] table_code = '0;
  logic [7:0] table_dwell = '0;

  logic [4:0] code_stopped, code_running;
  logic       busy_stopped, busy_running;

  int unknown_outputs = 0;
  int edges_checked = 0;
  bit in_reset_seen_stopped = 0;
  bit in_reset_seen_running = 0;
  bit busy_seen_stopped = 0;
  bit busy_seen_running = 0;

  gain_sequencer stopped (
    .clk(clk_stopped), .rst_n(rst_n), .shot(shot),
    .table_write(table_write), .table_step(table_step),
    .table_code(table_code), .table_dwell(table_dwell),
    .code(code_stopped), .busy(busy_stopped)
  );

  gain_sequencer running (
    .clk(clk_running), .rst_n(rst_n), .shot(shot),
    .table_write(table_write), .table_step(table_step),
    .table_code(table_code), .table_dwell(table_dwell),
    .code(code_running), .busy(busy_running)
  );

  always #(PERIOD / 2) clk_running = ~clk_running;
  always #(PERIOD / 2) if (run_stopped) clk_stopped = ~clk_stopped;

  function automatic int unknown_bits(input logic [5:0] outputs);
    int count = 0;
    for (int i = 0; i < 6; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
    return count;
  endfunction

  task automatic check_outputs(input string name, input logic [4:0] code, input logic busy);
    int count;
    count = unknown_bits({busy, code});
    edges_checked++;
    if (count != 0) begin
      unknown_outputs += count;
      $display("UNKNOWN %0t ps: %s code %b busy %b", $time, name, code, busy);
    end
  endtask

  always @(posedge busy_stopped) busy_seen_stopped = 1;
  always @(posedge busy_running) busy_seen_running = 1;

  // every edge from the first one in reset
  always @(clk_running) begin
    if (!rst_n) in_reset_seen_running = 1;
    if (in_reset_seen_running) check_outputs("clock running", code_running, busy_running);
  end

  always @(clk_stopped) begin
    if (!rst_n) in_reset_seen_stopped = 1;
    if (in_reset_seen_stopped) check_outputs("clock stopped", code_stopped, busy_stopped);
  end

  initial begin
    // reset, inputs defined, between edges
    #(3 * PERIOD + 1200);
    rst_n = 1'b0;
    #1000;
    check_outputs("clock stopped, at reset", code_stopped, busy_stopped);
    check_outputs("clock running, at reset", code_running, busy_running);

    // the stopped clock starts inside the reset
    run_stopped = 1'b1;
    #(6 * PERIOD);
    rst_n = 1'b1;

    // a whole default sequence, then idle
    #(4 * PERIOD);
    shot = 1'b1;
    #(4 * PERIOD);
    shot = 1'b0;
    #(110 * PERIOD);

    if (!in_reset_seen_running || !in_reset_seen_stopped) begin
      $display("reset_tb: no clock edge seen in reset");
      $fatal(1);
    end
    if (!busy_seen_running || !busy_seen_stopped || busy_running !== 1'b0 || busy_stopped !== 1'b0) begin
      $display("reset_tb: the sequence did not run to its end");
      $fatal(1);
    end
    $display("reset_tb: %0d edges checked", edges_checked);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
