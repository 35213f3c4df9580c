// Reset test of ibrim_ctrl (Icarus): every output bit must be 0 or 1 (no X, no Z) from rst_n's
// fall on, before any clk_ref edge (rst_n falls at 1 ns, the first clk_ref rising edge is at
// 5 ns), while rst_n is low and for 40 reference cycles after its release, with reg_rdata read at
// every address; then again after a reset asserted in mid-run (rst_n falling 3.3 ns after a
// rising clk_ref edge, 200 cycles after the first release), from that fall, through it and for
// 40 cycles after. Every flop of the RTL starts unknown, as Icarus starts it, so a flop without
// a reset is still unknown at the samples before the first clk_ref edge, and is counted (a flop
// with no reset that a clock edge in reset defines would pass a test that sampled only after
// the edges). The inputs toggle while rst_n is low and after its release: div32, early, standby,
// reg_we, reg_addr and reg_wdata take fixed-seed pseudo-random values (a 32-bit xorshift from a
// fixed seed, a new value at every falling clk_ref edge; div32 also toggles between clk_ref
// edges), so that no output is defined only because its inputs were still. After a release each
// sample reads reg_rdata at every address (reg_addr set by the test for the read, reg_we low for
// it). Prints the number of output bits that were unknown at one sample or more, as
// "reset_unknowns = N".
`timescale 1ns / 1ps
module reset_tb;
  logic clk_ref = 1'b0, rst_n = 1'b1, div32 = 1'b0, early = 1'b0, standby = 1'b0;
  logic reg_we = 1'b0;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic [7:0] reg_rdata;
  logic [3:0] band;
  logic [1:0] ratio;
  logic [2:0] icp;
  logic [4:0] trim;
  logic ring_en, pump_en, cap_iso, lock, lol, cal_fail, free_run, vc_preset, clk_en;

  ibrim_ctrl dut (.*);

  always #5 clk_ref = ~clk_ref;
  // div32 toggles on its own (about 37 MHz), asynchronous to clk_ref
  always #13.37 div32 = ~div32;

  localparam int NB = 8 + 4 + 2 + 3 + 5 + 9;
  logic [NB-1:0] outs, seen;
  assign outs = {reg_rdata, band, ratio, icp, trim, ring_en, pump_en, cap_iso, lock, lol,
                 cal_fail, free_run, vc_preset, clk_en};

  // fixed-seed pseudo-random inputs (xorshift32)
  logic [31:0] rng = 32'h1BAD_5EED;
  function automatic logic [31:0] xorshift(input logic [31:0] x);
    x = x ^ (x << 13);
    x = x ^ (x >> 17);
    x = x ^ (x << 5);
    return x;
  endfunction
  bit drive = 1'b1;          // the random drive of the bus (off while a sample reads it)
  int toggles = 0;
  always @(negedge clk_ref) begin
    rng = xorshift(rng);
    early   <= rng[0];
    standby <= rng[1] & rng[2];     // a quarter of the cycles
    if (drive) begin
      reg_we    <= rng[3];
      reg_addr  <= rng[7:4];
      reg_wdata <= rng[15:8];
    end
    toggles++;
  end

  int samples = 0, early_samples = 0;
  task automatic sample();
    for (int i = 0; i < NB; i++)
      if (outs[i] !== 1'b0 && outs[i] !== 1'b1) seen[i] = 1'b1;
    samples++;
  endtask

  // rst_n low: samples from its fall on (the first before any clk_ref edge), then with the bus
  // read at every address; then the release and 40 cycles of samples and reads
  task automatic in_reset();
    #0.1 sample();
    early_samples++;
    // reads of every address before the first clock edge after the fall
    drive = 1'b0;
    reg_we = 1'b0;
    for (int a = 0; a < 16; a++) begin
      reg_addr = a[3:0];
      #0.05 sample();
    end
    drive = 1'b1;
    repeat (8) begin
      @(posedge clk_ref);
      #1 sample();
    end
    drive = 1'b0;
    @(posedge clk_ref);
    #1 reg_we = 1'b0;
    for (int a = 0; a < 16; a++) begin
      reg_addr = a[3:0];
      #0.2 sample();
    end
    drive = 1'b1;
    @(negedge clk_ref) rst_n = 1'b1;
    repeat (40) begin
      // a cycle of random writes and inputs, then a read of every address
      @(posedge clk_ref);
      #1 sample();
      drive = 1'b0;
      @(negedge clk_ref);
      #0.1 reg_we = 1'b0;
      for (int a = 0; a < 16; a++) begin
        reg_addr = a[3:0];
        #0.1 sample();
      end
      drive = 1'b1;
    end
  endtask

  initial begin
    int n;
    seen = '0;
    // the first reset: rst_n falls at 1 ns, before the first clk_ref edge (5 ns)
    #1 rst_n = 1'b0;
    in_reset();
    // a run of 200 cycles with the random inputs, then a reset asserted in mid-run
    repeat (200) @(posedge clk_ref);
    #3.3 rst_n = 1'b0;
    in_reset();
    n = 0;
    for (int i = 0; i < NB; i++) if (seen[i]) n++;
    $display("reset test: %0d samples of %0d output bits (%0d at a reset's fall), %0d input changes",
             samples, NB, early_samples, toggles);
    if (n != 0) $display("reset test: unknown bits (bit order reg_rdata..clk_en) %b", seen);
    $display("reset_unknowns = %0d", n);
    $display("reset test done");
    $finish;
  end
endmodule
