// Reset test of ibrim_ctrl (Icarus): every output bit must be 0 or 1 (no X, no Z) while rst_n is
// low (from the second clk_ref edge on) and for 40 reference cycles after its release, with
// reg_rdata read at every address. The inputs are held at 0 (div32 still: the ring is parked), and
// every flop of the RTL starts unknown, as Icarus starts it. Prints the number of output bits that
// were unknown at one sample or more, as "reset_unknowns = N".
`timescale 1ns / 1ps
module reset_tb;
  logic clk_ref = 1'b0, rst_n = 1'b0, div32 = 1'b0, early = 1'b0, standby = 1'b0;
  logic reg_we = 1'b0;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic [7:0] reg_rdata;
  logic [3:0] band;
  logic [1:0] ratio;
  logic [2:0] icp;
  logic [4:0] trim;
  logic ring_en, pump_en, cap_iso, lock, lol, cal_fail, free_run, vc_preset;

  ibrim_ctrl dut (.*);

  always #5 clk_ref = ~clk_ref;

  localparam int NB = 8 + 4 + 2 + 3 + 5 + 8;
  logic [NB-1:0] outs, seen;
  assign outs = {reg_rdata, band, ratio, icp, trim, ring_en, pump_en, cap_iso, lock, lol,
                 cal_fail, free_run, vc_preset};

  int samples = 0;
  task automatic sample();
    for (int i = 0; i < NB; i++)
      if (outs[i] !== 1'b0 && outs[i] !== 1'b1) seen[i] = 1'b1;
    samples++;
  endtask

  initial begin
    int n;
    seen = '0;
    repeat (2) @(posedge clk_ref);
    #1;
    for (int a = 0; a < 16; a++) begin
      reg_addr = a[3:0];
      #1 sample();
    end
    @(negedge clk_ref) rst_n = 1'b1;
    repeat (40) begin
      @(negedge clk_ref);
      for (int a = 0; a < 16; a++) begin
        reg_addr = a[3:0];
        #0.1 sample();
      end
    end
    n = 0;
    for (int i = 0; i < NB; i++) if (seen[i]) n++;
    $display("reset test: %0d samples of %0d output bits", samples, NB);
    if (n != 0) $display("reset test: unknown bits (bit order reg_rdata..vc_preset) %b", seen);
    $display("reset_unknowns = %0d", n);
    $display("reset test done");
    $finish;
  end
endmodule
