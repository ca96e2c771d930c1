// Self-checking bench of the sequencer against a half-slot reference model.
`timescale 1ns/1ps

module tb_sequencer;

  localparam real HALF = 6.667;      // half a 75 MHz period, ns
  localparam int  CYCLES = 400;      // 80 ns output cycles
  localparam int  SEED = 20240611;

  logic       clk75 = 1'b0;
  logic       rst_n = 1'b1;
  logic       gain_hi = 1'b0;
  logic [3:0] d = 4'b0011;
  logic [5:0] p, pl;
  logic [2:0] i;
  logic       ia, ga, lat, hg, lg;
  logic [3:0] q;

  wf_sequencer dut (.*);

  int failures = 0;
  int seed = SEED;

  // CLOCK
  initial begin
    #(3.0);
    forever #(HALF) clk75 = ~clk75;
  end

  // REFERENCE MODEL
  // Half-slot index after the last edge; the first rising edge after reset opens P1.
  int  ref_h = 10;
  bit  started = 0;
  bit  ref_meta = 0, ref_sync = 0, ref_hg = 0;
  logic [3:0] ref_q = 4'd0;

  function automatic bit gap_of(int h);
    return ((h + 1) % 12) % 4 == 3;
  endfunction

  function automatic int integrate_of(int h);   // 1..3, or 0 in a G window
    int m = (h + 1) % 12;
    return (m % 4 == 3) ? 0 : m / 4 + 1;
  endfunction

  // sets dumped in each I window
  function automatic bit uses_set(int window, int set);
    case (window)
      1: return set >= 2 && set <= 5;
      2: return set >= 4 || set == 1;
      3: return set == 6 || set <= 3;
      default: return 0;
    endcase
  endfunction

  always @(posedge clk75) if (rst_n) begin
    ref_h = (ref_h / 2 * 2 + 2) % 12;
    started = 1;
    if (gap_of(ref_h)) ref_hg = ref_sync;
    ref_sync = ref_meta;
    ref_meta = gain_hi;
  end

  always @(negedge clk75) if (rst_n && started) begin
    ref_h = ref_h | 1;
    if (ref_h % 4 == 3) ref_q = d;
  end

  // CHECKS
  logic hg_last = 1'b0;
  int   p1_rises = 0;
  logic p1_last = 1'b0;

  task automatic fail(string what);
    failures++;
    if (failures <= 20) $display("FAIL at %0t ps: %s (h=%0d)", $time, what, ref_h);
  endtask

  task automatic check;
    logic [5:0] want_p;
    logic [2:0] want_i;
    int window;
    want_p = started ? 6'b1 << (ref_h / 2) : 6'b0;
    window = started ? integrate_of(ref_h) : 0;
    want_i = (window == 0) ? 3'b0 : 3'b1 << (window - 1);

    // reduction XOR is x when any bit is x or z; $isunknown misreads some known vectors in Icarus
    if ((^{p, pl, i, ia, ga, lat, hg, lg, q}) === 1'bx) fail("unknown output");
    if (p !== want_p) fail($sformatf("p=%b want %b", p, want_p));
    if (pl !== (ref_h % 2 ? want_p : 6'b0)) fail($sformatf("pl=%b outside the late half", pl));
    if (i !== want_i) fail($sformatf("i=%b want %b", i, want_i));
    if (ga !== (started && gap_of(ref_h))) fail("ga window");
    if (lat !== ga) fail("lat differs from ga");
    if (ia !== |i) fail("ia differs from the I windows");
    if (ia && ga) fail("I overlaps G");
    if ($countones(i) > 1) fail("two I windows at once");
    if ($countones(p) > 1) fail("two input phases at once");
    for (int set = 1; set <= 6; set++)
      for (int w = 1; w <= 3; w++)
        if (p[set-1] && i[w-1] && uses_set(w, set))
          fail($sformatf("P%0d overlaps I%0d of its own set", set, w));
    if (hg === lg) fail("hg and lg not complementary");
    if (hg !== hg_last && !(ga && !ia)) fail("hg moved outside G");
    if (hg !== ref_hg) fail($sformatf("hg=%b want %b", hg, ref_hg));
    if (q !== ref_q) fail($sformatf("q=%b want %b", q, ref_q));
    if (p[0] && !p1_last) p1_rises++;
    p1_last = p[0];
    hg_last = hg;
  endtask

  always @(clk75) begin
    #1.0;
    check();
  end

  // STIMULUS
  // gain_hi and d move at random times that never fall within 0.5 ns of a clock edge.
  initial begin
    void'($urandom(seed));
    #(0.5) rst_n = 1'b0;
    #(30.0) rst_n = 1'b1;
    repeat (CYCLES * 6) begin
      @(posedge clk75);
      #(1.0 + ($urandom % 500) / 100.0);
      d = $urandom % 16;
      if ($urandom % 7 == 0) gain_hi = ~gain_hi;
    end
    if (p1_rises < CYCLES - 2) fail($sformatf("only %0d P1 windows", p1_rises));
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
