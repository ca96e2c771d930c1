// Reset bench: every output must be known from reset on, and P1 must open first.
`timescale 1ns/1ps

module tb_reset;

  localparam real HALF = 6.667;

  logic       clk75 = 1'b0;
  logic       rst_n;
  logic       gain_hi = 1'b1;
  logic [3:0] d = 4'b0111;
  logic [5:0] p, pl;
  logic [2:0] i;
  logic       ia, ga, lat, hg, lg;
  logic [3:0] q;

  wf_sequencer dut (.*);

  logic [23:0] all_outputs;
  assign all_outputs = {pl, q, lg, hg, lat, ga, ia, i, p};

  int unknown_outputs = 0;
  int failures = 0;
  bit checking = 0;

  initial forever #(HALF) clk75 = ~clk75;

  // Count every unknown output bit at every sample once reset has been asserted.
  always @(clk75 or rst_n) begin
    #0.5;
    if (checking)
      foreach (all_outputs[bit_index])
        if (all_outputs[bit_index] !== 1'b0 && all_outputs[bit_index] !== 1'b1) unknown_outputs++;
  end

  task automatic expect_p1_first;
    @(p);
    #0.1;
    if (p !== 6'b000001) begin
      failures++;
      $display("FAIL at %0t ps: first phase after reset is %b", $time, p);
    end
  endtask

  initial begin
    #2.0 rst_n = 1'b0;
    #0.5 checking = 1;

    // reset released while the clock is high
    #100.0;
    @(posedge clk75) #2.0 rst_n = 1'b1;
    expect_p1_first();

    // reset in mid-run, released while the clock is low
    #500.0 rst_n = 1'b0;
    #40.0;
    @(negedge clk75) #2.0 rst_n = 1'b1;
    expect_p1_first();

    #400.0;
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
