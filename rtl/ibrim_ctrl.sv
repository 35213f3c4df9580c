// ibrim_ctrl: the logic of the ibrim recirculating multiplying DLL (RTL).
//
// It holds the start-up sequencer, the binary band search (prescaled ring edges counted over 128
// reference cycles), the sampler-driven static-offset trim (a one-shot calibration trim, then a
// slow bang-bang background trim while the loop runs), lock and loss-of-lock detection from the
// background trim's dither, the register block and standby (gates ring and pump, holds band and
// trim, isolates the capacitor).
//
// Ports: inputs clk_ref, rst_n, div32, early, standby, reg_we, reg_addr[3:0], reg_wdata[7:0];
// outputs reg_rdata[7:0], band[3:0], ratio[1:0], icp[2:0], trim[4:0], ring_en, pump_en, cap_iso,
// lock, lol, cal_fail, and two more outputs for which the analog blocks get pins:
//   free_run  high: the select counter holds SEL low, so the ring runs free with no realignment,
//             and the pump is off (band search).
//   vc_preset high: VCTRL is tied to its preset voltage, near the middle of the control window.
//
// Clocks and crossings
//   clk_ref: the 100 MHz reference; every register but the edge counter runs on it.
//   div32:   the ring output divided by 32 (up to about 80 MHz, faster than half of clk_ref). An
//            8-bit counter clocked by div32 counts its rising edges and keeps a Gray copy; the Gray
//            value crosses into clk_ref through two flops and is decoded there. A window's count is
//            the difference of two decoded samples taken BS_WIN reference cycles apart, so no edge
//            is lost and the window is exact to one edge. The counter runs free (no enable): only
//            differences are used.
//   rst_n:   asynchronous active-low reset, asserted at once, released through two clk_ref flops.
//            The edge counter is reset by rst_n directly: the ring (and so div32) is parked while
//            rst_n is low and for the RESET state after it, so its release never meets a div32
//            edge.
//   early, standby: asynchronous to clk_ref (EARLY changes just after the reference edge, on the
//            replaced ring edge), each through two clk_ref flops.
//   reg_we, reg_addr, reg_wdata: synchronous to clk_ref.
//
// Analog codes: band B[3:0] binary, 0000 the fastest band, 1111 the slowest; ratio 00 -> N = 6,
// 01 -> N = 8, 10 -> N = 10 (11 is not a ratio: a write of 11 is ignored); icp I[2:0],
// Icp = 20 uA x (1 + I); trim T[4:0] two's complement -16..+15, a more positive T adds UP charge
// (the ring runs faster and the reference edge comes later against the ring's own edge, so the
// settled realignment error rises by one trim step, about 5 ps, per code).
// EARLY = 1 when the ring's replaced edge came before the reference edge (the error lies above
// the sampler's threshold).
// The analog outputs (band, ratio, icp, trim, ring_en, pump_en, cap_iso, free_run, vc_preset)
// and lock, lol, cal_fail are flops; reg_rdata is a combinational read of reg_addr.
//
// Sequencer (status register bits [7:4]):
//   0 RESET       RST_CYC cycles; ring parked (ring_en 0), pump off, VCTRL preset.
//   1 BAND_SEARCH ring free-running at the VCTRL preset (free_run 1, vc_preset 1, pump_en 0).
//                 SAR over B3..B0, MSB first: each trial band waits BS_WAIT cycles, then DIV32
//                 edges are counted over BS_WIN = 128 cycles. Target = 4 x N (24, 32, 40).
//                 Rule: a trial keeps its bit (slower) when count >= target, so the SAR ends on
//                 the slowest band B whose count reached the target; the trials of B and of B + 1
//                 are always among those made (B's at its lowest set bit, B + 1's at B's lowest
//                 clear bit), and the search moves to B + 1 when B + 1's count lies nearer the
//                 target (ties, B = 0 and B = 15 keep B). The chosen band's count is the one of
//                 its own trial (the count register); only when the SAR ends on band 0, which no
//                 trial counted, a fifth window counts it. cal_fail when that count is off the
//                 target by more than target / 8 (3, 4, 5 edges for N = 6, 8, 10).
//                 With the band override on, the search is skipped.
//   8 PUMP_PREP   before every closing of the loop (after the band search or with the band
//                 override, and on every wake): ring_en 0 (ring parked, PFD held), cap_iso 0 from
//                 its first cycle, pump_en 1 from its second, for PREP_CYC = 24 cycles of pump_en
//                 before ring_en rises; after a band search VCTRL stays on its preset (vc_preset 1,
//                 free_run 1), with the band override it stays where it was, on a wake it is the
//                 held capacitor. The pump's UP/DN ratio loop
//                 starts from its off state whenever pump_en rises; with the PFD held its currents
//                 go to the pump's replica node, so the loop settles before the PFD's first armed
//                 REF edge and its start leaves VCTRL within 1 mV (the pump_start bench,
//                 benches/pump_start.sp, prints pump_start_dv_mv at tt, ss, ff and I = 2, 3, 5, 7;
//                 ss is the slowest, its ratio loop's node within 1.4 mV of its end after 16 cycles,
//                 hence 24). It costs PREP_CYC + 1 = 25 reference cycles (0.25 us) of every cold
//                 lock and relock, and no standby current. A failed band search goes to FAIL, whose
//                 loop is not relied on, with no prep.
//   2 SETTLE      loop closed (free_run 0, vc_preset 0, pump_en 1) for SETTLE_CYC cycles.
//   3 TRIM        the calibration trim: SAR over the trim in offset binary, from T = 0: each trial
//                 code waits TR_SETTLE cycles, then EARLY is voted over TR_VOTE cycles; a trial
//                 keeps its bit (more positive T) unless EARLY was high in more than half of the
//                 votes. Of the final code u and u + 1 (both among the trials) the one whose vote
//                 lay nearer half is chosen (ties keep u), then voted once more: cal_fail when the
//                 code is +15 and EARLY was low in more than half (still pushing up) or -16 and
//                 high in more than half (still pushing down). With the trim override on, the
//                 search is skipped: the trim pins carry the TRIM register's code from SETTLE on
//                 and the background trim starts from it.
//   4 LOCK_DETECT and 5 LOCKED run the background trim: every BG_PER = 32 cycles, EARLY is voted
//                 over the last BG_VOTE = 16 of them (the first BG_SETTLE = 16 let the loop settle
//                 on the last step) and the trim steps one code: down when EARLY was high in more
//                 than half of the votes, up when it was low in more than half, not at a tie. At
//                 the sampler's zero the trim so dithers between two adjacent codes, and EARLY
//                 toggles, with or without noise at the sampler. A step is a reversal when it goes
//                 the other way from the step before it (a tie between them does not matter).
//   4 LOCK_DETECT lock rises at the update that makes the LD_REV = 2nd reversal with the trim
//                 within one code of an anchor (so after three updates at least: a step, then two
//                 reversals). The anchor starts as the calibration's code; an update that takes
//                 the trim more than one code from it makes the code the step came from the
//                 anchor, and the count of reversals starts again (so a dither over three codes,
//                 about the middle one, is lock too). No lock within LD_MAX cycles: a new
//                 calibration, and after CAL_TRIES such time-outs in a row, cal_fail.
//   5 LOCKED      loss of lock (lol rises, lock falls, a new calibration starts at BAND_SEARCH)
//                 when (a) WALK_LOL = 4 steps in a row go one way (the trim walked 4 codes, about
//                 20 ps, with no reversal; an EARLY that holds one value does that within 4
//                 updates, 128 cycles, so this is also the rule for a long run of one EARLY
//                 value), or (b) the vote pushes past an end of the trim's range (up at +15 or
//                 down at -16); the new calibration's trim then ends in cal_fail if the offset is
//                 still out of range. lol stays high until lock rises again. (A DIV32 count can't
//                 see a lost lock: with realignment on, the select counter passes exactly N
//                 output edges a reference cycle.)
//   6 STANDBY     entered from any state but RESET while standby is high: ring_en 0, pump_en 0,
//                 cap_iso 1, band and trim held, lock 0, the background trim stopped with its
//                 history held. On wake (standby low): PUMP_PREP (cap_iso 0, then pump_en 1, the
//                 ring still parked), then ring_en 1 and LOCK_DETECT, with no band search, when a
//                 calibration had finished its trim; otherwise a full calibration. After a wake from LOCKED the anchor is
//                 the held code and the count starts at LD_REV - 1 reversals: one update that
//                 reverses the held direction and stays within one code gives lock again;
//                 otherwise the count goes on as in a cold lock detection.
//   7 FAIL        cal_fail 1, loop closed on the last band and trim (no background trim); left by a
//                 restart, a ratio write or standby. Every other wait is bounded by a counter.
//   A restart (control register bit 0, or a valid ratio write) starts a new calibration from
//   BAND_SEARCH in any state but RESET; in STANDBY it makes the wake do a full calibration.
//
// The background trim's dither moves the static phase offset between two adjacent trim codes,
// one step (about 5 ps) apart: a square wave of +-2.5 ps about the sampler's zero with a period of
// 2 x BG_PER = 64 reference cycles (0.64 us) in a noiseless loop.
//
// Timings in reference cycles (clk_ref): RESET 4 (after the 2-cycle reset release);
// BAND_SEARCH 4 windows of 137 = 548 (5 = 685 when the SAR ends on band 0); PUMP_PREP 25;
// SETTLE 64; TRIM 6 votes of 40 = 240; LOCK_DETECT at least 3 updates of 32 = 96 (1 update
// after a wake from LOCKED); a wake: 2 cycles of the standby synchroniser, PUMP_PREP 25, then
// LOCK_DETECT. In the logic bench (cocotb against the model) lock rose 953 cycles after rst_n at
// N = 6, 8 and 10, with a noiseless sampler and with 3 ps rms of noise at it, and 34 cycles after
// the wake from 100 us of standby.
//
// Register map (8-bit, reg_addr[3:0]; writes on clk_ref when reg_we; reads combinational):
//   0x0 CTRL        RW [0] RESTART (write 1: restart calibration; reads 0), [1] BAND_OVR (use the
//                      BAND register instead of the band search's band), [2] TRIM_OVR (a
//                      calibration skips its trim search and starts the trim at the TRIM
//                      register's code; the background trim runs from there), [3] ICP_OVR (use
//                      the ICP register instead of the ratio's table current). Reset 0.
//   0x1 BAND        RW [3:0] band override value. Reset 0.
//   0x2 RATIO       RW [1:0] ratio code (a write of 11 is ignored; a valid write restarts
//                      calibration). Reset 10 (N = 10).
//   0x3 ICP         RW [2:0] pump current override value. Reset 2 (the table's value for N = 10).
//   0x4 TRIM        RW [4:0] trim start code for TRIM_OVR, two's complement. Reset 0.
//   0x5 STATUS      RO [0] lock, [1] lol, [2] cal_fail, [3] calibrated, [7:4] state.
//   0x6 BAND_FOUND  RO [3:0] the band that calibration found.
//   0x7 TRIM_FOUND  RO [4:0] the trim that the calibration trim found (or the TRIM_OVR start).
//   0x8 COUNT       RO [7:0] DIV32 edges of the chosen band's window in the band search.
//   0x9 TRIM_NOW    RO [4:0] the trim code on the pins now (the background trim's code).
//   other addresses read 0; writes to RO or unused addresses are ignored. Registers take writes
//   from the third clk_ref edge after rst_n rises (the reset release holds them before).
//
// Pump current per ratio (ICP_TABLE): I = 2 for N = 6, 3 for N = 8, 2 for N = 10, chosen with
// the model bench (docs/notes/model-first-cut.md); on band 0000 (ICP_BAND0) I = 5, 7, 5, twice
// the current, where the slow ring locks with its least gain (docs/notes/ci-budget.md).

module ibrim_sync2 (
    input  logic clk,
    input  logic rst_n,
    input  logic d,
    output logic q
);
  logic s1;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      s1 <= 1'b0;
      q  <= 1'b0;
    end else begin
      s1 <= d;
      q  <= s1;
    end
endmodule

// DIV32 rising edges counted in their own domain; the count as seen in clk_ref (binary).
module ibrim_edge_counter #(
    parameter int W = 8
) (
    input  logic         div32,
    input  logic         rst_n,       // asynchronous, see the header of ibrim_ctrl
    input  logic         clk_ref,
    input  logic         rst_ref_n,
    output logic [W-1:0] count
);
  logic [W-1:0] bin_d, gray_d, gray_s1, gray_s2, bin_next;
  assign bin_next = bin_d + 1'b1;

  always_ff @(posedge div32 or negedge rst_n)
    if (!rst_n) begin
      bin_d  <= '0;
      gray_d <= '0;
    end else begin
      bin_d  <= bin_next;
      gray_d <= bin_next ^ (bin_next >> 1);
    end

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      gray_s1 <= '0;
      gray_s2 <= '0;
    end else begin
      gray_s1 <= gray_d;
      gray_s2 <= gray_s1;
    end

  function automatic logic [W-1:0] gray2bin(input logic [W-1:0] g);
    logic [W-1:0] b;
    b = g;
    for (int s = 1; s < W; s = s * 2) b = b ^ (b >> s);
    return b;
  endfunction

  assign count = gray2bin(gray_s2);
endmodule

module ibrim_ctrl (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       div32,
    input  logic       early,
    input  logic       standby,
    input  logic       reg_we,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    output logic [3:0] band,
    output logic [1:0] ratio,
    output logic [2:0] icp,
    output logic [4:0] trim,
    output logic       ring_en,
    output logic       pump_en,
    output logic       cap_iso,
    output logic       lock,
    output logic       lol,
    output logic       cal_fail,
    output logic       free_run,
    output logic       vc_preset
);
  // ---- states
  localparam logic [3:0] S_RESET = 4'd0, S_BAND = 4'd1, S_SETTLE = 4'd2, S_TRIM = 4'd3,
                         S_LOCKDET = 4'd4, S_LOCKED = 4'd5, S_STANDBY = 4'd6, S_FAIL = 4'd7,
                         S_PREP = 4'd8;
  // ---- where PUMP_PREP goes when it ends
  localparam logic P_SETTLE = 1'b0, P_WAKE = 1'b1;
  // ---- waits, in reference cycles
  localparam int RST_CYC = 4;
  localparam int BS_WAIT = 8;
  localparam int BS_WIN = 128;
  localparam int PREP_CYC = 24;       // pump_en high, ring and PFD held, before ring_en rises
  localparam int SETTLE_CYC = 64;
  localparam int TR_SETTLE = 24;
  localparam int TR_VOTE = 16;
  localparam int BG_PER = 32;         // background trim: one update every BG_PER cycles
  localparam int BG_SETTLE = 16;      // of which the first BG_SETTLE are not voted
  localparam int BG_VOTE = BG_PER - BG_SETTLE;
  localparam int LD_REV = 2;          // lock: reversals within one code of the anchor
  localparam int LD_MAX = 512;
  localparam int WALK_LOL = 4;        // lol: steps in a row one way
  localparam int CAL_TRIES = 2;
  // ---- pump current per ratio: [8:6] N = 10, [5:3] N = 8, [2:0] N = 6; chosen by the model bench
  // (bw of 1 to 8 MHz at tt, ss, ff, -40 and 125 C; N = 8 misses 1 MHz at ss, -40 C with any code)
  localparam logic [8:0] ICP_TABLE = {3'd2, 3'd3, 3'd2};
  // ---- pump current on band 0000, the fastest band, per ratio as ICP_TABLE: a ring that needs it
  // is slow (ss) and locks high in VCTRL, where K_T is least (ss, 125 C, N = 10: 0.46 ns/V at
  // 0.79 V against 0.87 ns/V at tt), or cold where the bias gives least (ss, -40 C: 37 uA at
  // I = 2 against 60 uA at tt); I + 1 doubles there, so that beta is 0.18 to 0.19 in place of
  // 0.09 (docs/notes/ci-budget.md, attempt 2). Not during reset and the band search (pump gated).
  localparam logic [8:0] ICP_BAND0 = {3'd5, 3'd7, 3'd5};
  // ---- register addresses
  localparam logic [3:0] A_CTRL = 4'h0, A_BAND = 4'h1, A_RATIO = 4'h2, A_ICP = 4'h3,
                         A_TRIM = 4'h4, A_STATUS = 4'h5, A_BAND_FOUND = 4'h6,
                         A_TRIM_FOUND = 4'h7, A_COUNT = 4'h8, A_TRIM_NOW = 4'h9;

  // ---- reset release
  logic [1:0] rst_pipe;
  logic rst_i_n;
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) rst_pipe <= 2'b00;
    else rst_pipe <= {rst_pipe[0], 1'b1};
  assign rst_i_n = rst_pipe[1];

  // ---- asynchronous inputs
  logic early_s, standby_s;
  ibrim_sync2 u_sync_early (.clk(clk_ref), .rst_n(rst_i_n), .d(early), .q(early_s));
  ibrim_sync2 u_sync_standby (.clk(clk_ref), .rst_n(rst_i_n), .d(standby), .q(standby_s));

  // ---- DIV32 edge counter
  logic [7:0] cnt_now;
  ibrim_edge_counter #(.W(8)) u_cnt (
      .div32(div32), .rst_n(rst_n), .clk_ref(clk_ref), .rst_ref_n(rst_i_n), .count(cnt_now)
  );

  // ---- register block
  logic band_ovr, trim_ovr, icp_ovr, restart_req;
  logic [3:0] r_band;
  logic [1:0] r_ratio;
  logic [2:0] r_icp;
  logic [4:0] r_trim;

  always_ff @(posedge clk_ref or negedge rst_i_n)
    if (!rst_i_n) begin
      band_ovr    <= 1'b0;
      trim_ovr    <= 1'b0;
      icp_ovr     <= 1'b0;
      restart_req <= 1'b0;
      r_band      <= 4'd0;
      r_ratio     <= 2'b10;
      r_icp       <= ICP_TABLE[8:6];
      r_trim      <= 5'd0;
    end else begin
      restart_req <= 1'b0;
      if (reg_we) begin
        case (reg_addr)
          A_CTRL: begin
            restart_req <= reg_wdata[0];
            band_ovr    <= reg_wdata[1];
            trim_ovr    <= reg_wdata[2];
            icp_ovr     <= reg_wdata[3];
          end
          A_BAND: r_band <= reg_wdata[3:0];
          A_RATIO:
          if (reg_wdata[1:0] != 2'b11) begin
            r_ratio     <= reg_wdata[1:0];
            restart_req <= 1'b1;
          end
          A_ICP:  r_icp <= reg_wdata[2:0];
          A_TRIM: r_trim <= reg_wdata[4:0];
          default: ;
        endcase
      end
    end

  // ---- per-ratio values
  logic [2:0] icp_tab, icp_fast;
  logic [7:0] target, tol;
  always_comb begin
    case (r_ratio)
      2'b00: begin
        icp_tab  = ICP_TABLE[2:0];
        icp_fast = ICP_BAND0[2:0];
        target   = 8'd24;
      end
      2'b01: begin
        icp_tab  = ICP_TABLE[5:3];
        icp_fast = ICP_BAND0[5:3];
        target   = 8'd32;
      end
      default: begin
        icp_tab  = ICP_TABLE[8:6];
        icp_fast = ICP_BAND0[8:6];
        target   = 8'd40;
      end
    endcase
    tol = target >> 3;
  end

  // ---- sequencer state
  logic [3:0] state;
  logic [9:0] tmr;
  logic [2:0] sar_bit;
  logic       verify;
  logic [3:0] band_try, band_cal;
  logic [7:0] cnt_start, c_keep, c_rej, count_found;
  logic [4:0] u_try, trim_cal;
  logic [4:0] ones, o_keep, o_rej;
  logic       lock_q, lol_q, cal_fail_q, calibrated;
  logic [1:0] tries;
  // background trim and its lock detector
  logic [4:0] trim_bg;       // the trim code outside TRIM (two's complement)
  logic [4:0] bg_tmr;        // 0 .. BG_PER - 1
  logic [4:0] bg_ones;       // EARLY-high votes of the present update
  logic       has_dir;       // a step has been made since the calibration trim
  logic       last_up;       // direction of the last step (1: up)
  logic [2:0] walk;          // steps in a row one way (saturating)
  logic [4:0] anchor;        // lock detection: the anchor code
  logic [1:0] nrev;          // reversals within one code of the anchor (saturating)
  logic       was_locked;    // LOCKED was left for STANDBY (held through standby)
  logic       prep_to;       // PUMP_PREP's next state: P_SETTLE or P_WAKE
  logic       prep_pre;      // PUMP_PREP follows a band search: VCTRL stays on its preset

  // ---- decisions (combinational)
  logic [7:0] win;
  logic       bs_keep, bs_up, bs_out;
  logic [3:0] bs_base, bs_bit, bs_fin;
  logic [7:0] bs_nk, bs_nr, bs_cnt;
  logic [4:0] ones_fin, tr_nk, tr_nr, tr_base, tr_bit;
  logic       tr_keep, tr_up, early_maj, early_min;
  logic [4:0] bg_ones_fin, trim_step;
  logic       bg_upd, bg_vup, bg_vdn, bg_at_max, bg_at_min, bg_pin, bg_sup, bg_sdn, bg_step;
  logic       bg_rev, bg_in, bg_lock;
  logic [2:0] walk_next;
  logic [5:0] bg_diff;
  logic [1:0] nrev_next;
  always_comb begin
    win     = cnt_now - cnt_start;
    bs_bit  = 4'b0001 << sar_bit;
    bs_keep = (win >= target);
    bs_base = bs_keep ? band_try : (band_try & ~bs_bit);
    bs_nk   = bs_keep ? win : c_keep;
    bs_nr   = bs_keep ? c_rej : win;
    // B + 1 nearer the target than B (B = bs_base; its count is bs_nk, B + 1's is bs_nr)
    bs_up   = (bs_base != 4'd0) && (bs_base != 4'd15) &&
              ((target - bs_nr) < (bs_nk - target));
    bs_fin  = bs_up ? bs_base + 1'b1 : bs_base;
    bs_cnt  = bs_up ? bs_nr : bs_nk;
    bs_out  = (bs_cnt > target + tol) || (bs_cnt + tol < target);

    ones_fin  = ones + {4'd0, early_s};
    early_maj = ({ones_fin, 1'b0} > 6'(TR_VOTE));  // EARLY high in more than half the votes
    early_min = ({ones_fin, 1'b0} < 6'(TR_VOTE));  // EARLY low in more than half the votes
    tr_bit    = 5'b00001 << sar_bit;
    tr_keep   = !early_maj;
    tr_base   = tr_keep ? u_try : (u_try & ~tr_bit);
    tr_nk     = tr_keep ? ones_fin : o_keep;
    tr_nr     = tr_keep ? o_rej : ones_fin;
    // u + 1 nearer a balanced vote than u
    tr_up     = (tr_base != 5'd0) && (tr_base != 5'd31) &&
                ((tr_nr - 5'(TR_VOTE / 2)) < (5'(TR_VOTE / 2) - tr_nk));

    // background trim: the update at the last cycle of its period
    bg_upd      = (bg_tmr == 5'(BG_PER - 1));
    bg_ones_fin = bg_ones + {4'd0, early_s};
    bg_vup      = ({1'b0, bg_ones_fin} < 6'(BG_VOTE / 2));   // EARLY low in more than half
    bg_vdn      = ({1'b0, bg_ones_fin} > 6'(BG_VOTE / 2));   // EARLY high in more than half
    bg_at_max   = (trim_bg == 5'b01111);
    bg_at_min   = (trim_bg == 5'b10000);
    bg_pin      = (bg_vup && bg_at_max) || (bg_vdn && bg_at_min);  // pushed past an end
    bg_sup      = bg_vup && !bg_at_max;
    bg_sdn      = bg_vdn && !bg_at_min;
    bg_step     = bg_sup || bg_sdn;
    trim_step   = bg_sup ? trim_bg + 5'd1 : (bg_sdn ? trim_bg - 5'd1 : trim_bg);
    bg_rev      = bg_step && has_dir && (bg_sup != last_up);
    walk_next   = !bg_step ? walk : ((bg_rev || !has_dir) ? 3'd1 :
                                     ((walk == 3'd7) ? walk : walk + 3'd1));
    bg_diff     = 6'($signed(trim_step)) - 6'($signed(anchor));
    bg_in       = (bg_diff == 6'd0) || (bg_diff == 6'd1) || (bg_diff == 6'h3F);
    nrev_next   = (bg_rev && nrev != 2'd3) ? nrev + 2'd1 : nrev;
    bg_lock     = bg_in && (nrev_next >= 2'(LD_REV));
  end

  // a new calibration; with the band override on it starts at SETTLE (no search, no preset)
  task automatic go_band();
    state      <= band_ovr ? S_PREP : S_BAND;
    prep_to    <= P_SETTLE;
    prep_pre   <= 1'b0;
    tmr        <= '0;
    verify     <= 1'b0;
    sar_bit    <= 3'd3;
    band_try   <= 4'b1000;
    lock_q     <= 1'b0;
    cal_fail_q <= 1'b0;
    calibrated <= 1'b0;
    was_locked <= 1'b0;
  endtask

  // the pump's prep, then SETTLE (a calibration) or LOCK_DETECT (a wake)
  task automatic go_prep(input logic to, input logic pre);
    state    <= S_PREP;
    prep_to  <= to;
    prep_pre <= pre;
    tmr      <= '0;
  endtask

  task automatic go_settle();
    state <= S_SETTLE;
    tmr   <= '0;
  endtask

  task automatic go_trim();
    state   <= S_TRIM;
    tmr     <= '0;
    verify  <= 1'b0;
    sar_bit <= 3'd4;
    u_try   <= 5'b10000;
    ones    <= '0;
  endtask

  // lock detection after a calibration trim (or the TRIM_OVR start code): a fresh history
  task automatic go_lockdet_cal(input logic [4:0] code);
    state      <= S_LOCKDET;
    tmr        <= '0;
    calibrated <= 1'b1;
    trim_cal   <= code;
    trim_bg    <= code;
    anchor     <= code;
    bg_tmr     <= '0;
    bg_ones    <= '0;
    has_dir    <= 1'b0;
    walk       <= '0;
    nrev       <= '0;
  endtask

  // lock detection after a wake: the trim and its history as held in standby
  task automatic go_lockdet_wake();
    state   <= S_LOCKDET;
    tmr     <= '0;
    bg_tmr  <= '0;
    bg_ones <= '0;
    if (was_locked) begin
      anchor <= trim_bg;
      nrev   <= 2'(LD_REV - 1);
    end
    was_locked <= 1'b0;
  endtask

  task automatic go_fail();
    state      <= S_FAIL;
    tmr        <= '0;
    lock_q     <= 1'b0;
    cal_fail_q <= 1'b1;
    calibrated <= 1'b0;
    was_locked <= 1'b0;
  endtask

  always_ff @(posedge clk_ref or negedge rst_i_n)
    if (!rst_i_n) begin
      state       <= S_RESET;
      tmr         <= '0;
      sar_bit     <= 3'd3;
      verify      <= 1'b0;
      band_try    <= 4'b1000;
      band_cal    <= 4'd0;
      cnt_start   <= '0;
      c_keep      <= '0;
      c_rej       <= '0;
      count_found <= '0;
      u_try       <= 5'b10000;
      trim_cal    <= 5'd0;
      ones        <= '0;
      o_keep      <= '0;
      o_rej       <= '0;
      lock_q      <= 1'b0;
      lol_q       <= 1'b0;
      cal_fail_q  <= 1'b0;
      calibrated  <= 1'b0;
      tries       <= '0;
      trim_bg     <= 5'd0;
      bg_tmr      <= '0;
      bg_ones     <= '0;
      has_dir     <= 1'b0;
      last_up     <= 1'b0;
      walk        <= '0;
      anchor      <= 5'd0;
      nrev        <= '0;
      was_locked  <= 1'b0;
      prep_to     <= P_SETTLE;
      prep_pre    <= 1'b0;
    end else begin
      // the background trim runs in LOCK_DETECT and LOCKED
      if (state == S_LOCKDET || state == S_LOCKED) begin
        if (bg_upd) begin
          bg_tmr  <= '0;
          bg_ones <= '0;
          trim_bg <= trim_step;
          walk    <= walk_next;
          if (bg_step) begin
            has_dir <= 1'b1;
            last_up <= bg_sup;
          end
        end else begin
          bg_tmr <= bg_tmr + 1'b1;
          if (bg_tmr >= 5'(BG_SETTLE)) bg_ones <= bg_ones_fin;
        end
      end

      if (state != S_RESET && state != S_STANDBY && standby_s) begin
        state  <= S_STANDBY;
        tmr    <= '0;
        lock_q <= 1'b0;
        was_locked <= (state == S_LOCKED);
        // the background trim stops as it is: an update due in this cycle is not made
        trim_bg <= trim_bg;
        walk    <= walk;
        has_dir <= has_dir;
        last_up <= last_up;
      end else if (state != S_RESET && restart_req) begin
        tries <= '0;
        if (state == S_STANDBY) begin
          calibrated <= 1'b0;
          was_locked <= 1'b0;
        end else go_band();
      end else begin
        case (state)
          S_RESET:
          if (tmr == 10'(RST_CYC - 1)) go_band();
          else tmr <= tmr + 1'b1;

          S_BAND:
          if (band_ovr) go_prep(P_SETTLE, 1'b1);
          else begin
            tmr <= tmr + 1'b1;
            if (tmr == 10'(BS_WAIT)) cnt_start <= cnt_now;
            if (tmr == 10'(BS_WAIT + BS_WIN)) begin
              tmr <= '0;
              if (!verify) begin
                if (bs_keep) c_keep <= win;
                else c_rej <= win;
                if (sar_bit != 3'd0) begin
                  band_try <= bs_base | (bs_bit >> 1);
                  sar_bit  <= sar_bit - 1'b1;
                end else if (bs_base == 4'd0) begin
                  // no trial kept its bit: band 0 was never counted, so it is counted now
                  band_try <= 4'd0;
                  verify   <= 1'b1;
                end else begin
                  band_try    <= bs_fin;
                  band_cal    <= bs_fin;
                  count_found <= bs_cnt;
                  if (bs_out) go_fail();
                  else go_prep(P_SETTLE, 1'b1);
                end
              end else begin
                count_found <= win;
                band_cal    <= band_try;
                if ((win > target + tol) || (win + tol < target)) go_fail();
                else go_prep(P_SETTLE, 1'b1);
              end
            end
          end

          S_PREP:
          if (tmr == 10'(PREP_CYC)) begin
            if (prep_to == P_WAKE) go_lockdet_wake();
            else go_settle();
          end else tmr <= tmr + 1'b1;

          S_SETTLE: begin
            // with TRIM_OVR the loop settles on the TRIM register's code, where its trim starts
            if (trim_ovr) trim_bg <= r_trim;
            if (tmr == 10'(SETTLE_CYC - 1)) begin
              if (trim_ovr) go_lockdet_cal(r_trim);
              else go_trim();
            end else tmr <= tmr + 1'b1;
          end

          S_TRIM:
          if (trim_ovr) go_lockdet_cal(r_trim);
          else begin
            tmr <= tmr + 1'b1;
            if (tmr >= 10'(TR_SETTLE)) ones <= ones_fin;
            if (tmr == 10'(TR_SETTLE + TR_VOTE - 1)) begin
              tmr  <= '0;
              ones <= '0;
              if (!verify) begin
                if (tr_keep) o_keep <= ones_fin;
                else o_rej <= ones_fin;
                if (sar_bit != 3'd0) begin
                  u_try   <= tr_base | (tr_bit >> 1);
                  sar_bit <= sar_bit - 1'b1;
                end else begin
                  u_try  <= tr_up ? tr_base + 1'b1 : tr_base;
                  verify <= 1'b1;
                end
              end else begin
                trim_cal <= u_try ^ 5'b10000;  // offset binary to two's complement
                trim_bg  <= u_try ^ 5'b10000;
                if ((u_try == 5'd31 && early_min) || (u_try == 5'd0 && early_maj)) go_fail();
                else go_lockdet_cal(u_try ^ 5'b10000);
              end
            end
          end

          S_LOCKDET: begin
            tmr <= tmr + 1'b1;
            if (bg_upd) begin
              if (bg_in) nrev <= nrev_next;
              else begin
                // left the anchor's reach: the code the step came from is the new anchor, and
                // the count of reversals starts again
                anchor <= trim_bg;
                nrev   <= '0;
              end
            end
            if (bg_upd && bg_lock) begin
              state  <= S_LOCKED;
              lock_q <= 1'b1;
              lol_q  <= 1'b0;
              tries  <= '0;
            end else if (tmr == 10'(LD_MAX - 1)) begin
              if (tries == 2'(CAL_TRIES - 1)) go_fail();
              else begin
                tries <= tries + 1'b1;
                go_band();
              end
            end
          end

          S_LOCKED:
          if (bg_upd && (bg_pin || walk_next >= 3'(WALK_LOL))) begin
            lol_q <= 1'b1;
            go_band();
          end

          S_STANDBY:
          if (!standby_s) begin
            if (calibrated) go_prep(P_WAKE, 1'b0);
            else go_band();
          end

          S_FAIL: ;

          default: go_fail();
        endcase
      end
    end

  // ---- outputs to the analog blocks (flops)
  logic [3:0] band_n;
  logic [4:0] trim_n;
  logic [2:0] icp_n;
  logic ring_en_n, pump_en_n, cap_iso_n, free_run_n, vc_preset_n;
  always_comb begin
    ring_en_n   = 1'b1;
    pump_en_n   = 1'b1;
    cap_iso_n   = 1'b0;
    free_run_n  = 1'b0;
    vc_preset_n = 1'b0;
    case (state)
      S_RESET: begin
        ring_en_n   = 1'b0;
        pump_en_n   = 1'b0;
        free_run_n  = 1'b1;
        vc_preset_n = 1'b1;
      end
      S_BAND: begin
        pump_en_n   = 1'b0;
        free_run_n  = 1'b1;
        vc_preset_n = 1'b1;
      end
      S_STANDBY: begin
        ring_en_n = 1'b0;
        pump_en_n = 1'b0;
        cap_iso_n = 1'b1;
      end
      S_PREP: begin
        // the capacitor joined in the first cycle, the pump on from the second, ring and PFD
        // held; after a band search VCTRL stays on its preset
        ring_en_n   = 1'b0;
        pump_en_n   = (tmr != 10'd0);
        free_run_n  = prep_pre;
        vc_preset_n = prep_pre;
      end
      default: ;
    endcase
    band_n = band_ovr ? r_band : ((state == S_BAND) ? band_try : band_cal);
    trim_n = (state == S_TRIM) ? (u_try ^ 5'b10000) : trim_bg;
    icp_n  = icp_ovr ? r_icp
             : ((band_n == 4'd0 && state != S_RESET && state != S_BAND) ? icp_fast : icp_tab);
  end

  always_ff @(posedge clk_ref or negedge rst_i_n)
    if (!rst_i_n) begin
      band      <= 4'd0;
      trim      <= 5'd0;
      icp       <= ICP_TABLE[8:6];
      ring_en   <= 1'b0;
      pump_en   <= 1'b0;
      cap_iso   <= 1'b0;
      free_run  <= 1'b1;
      vc_preset <= 1'b1;
    end else begin
      band      <= band_n;
      trim      <= trim_n;
      icp       <= icp_n;
      ring_en   <= ring_en_n;
      pump_en   <= pump_en_n;
      cap_iso   <= cap_iso_n;
      free_run  <= free_run_n;
      vc_preset <= vc_preset_n;
    end

  assign ratio    = r_ratio;
  assign lock     = lock_q;
  assign lol      = lol_q;
  assign cal_fail = cal_fail_q;

  // ---- register read (combinational)
  always_comb begin
    case (reg_addr)
      A_CTRL:       reg_rdata = {4'd0, icp_ovr, trim_ovr, band_ovr, 1'b0};
      A_BAND:       reg_rdata = {4'd0, r_band};
      A_RATIO:      reg_rdata = {6'd0, r_ratio};
      A_ICP:        reg_rdata = {5'd0, r_icp};
      A_TRIM:       reg_rdata = {3'd0, r_trim};
      A_STATUS:     reg_rdata = {state, calibrated, cal_fail_q, lol_q, lock_q};
      A_BAND_FOUND: reg_rdata = {4'd0, band_cal};
      A_TRIM_FOUND: reg_rdata = {3'd0, trim_cal};
      A_COUNT:      reg_rdata = count_found;
      A_TRIM_NOW:   reg_rdata = {3'd0, trim};
      default:      reg_rdata = 8'd0;
    endcase
  end
endmodule
