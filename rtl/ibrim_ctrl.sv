// ibrim_ctrl: the logic of the ibrim recirculating multiplying DLL (RTL).
//
// It holds the start-up sequencer, the binary band search (prescaled ring edges counted over 128
// reference cycles), the sampler-driven static-offset trim (a one-shot calibration trim, then a
// slow bang-bang background trim while lock is detected, and at lock a hold of the trim on one
// code with a periodic one-code probe), lock detection from the background trim's dither, loss
// of lock from the hold, bounded recalibration, a lost-reference watchdog that needs no clk_ref,
// the register block with sticky status, the clock enable of the output buffer, and standby
// (gates ring and pump, holds band and trim, isolates the capacitor).
//
// Ports: inputs clk_ref, rst_n, div32, early, standby, reg_we, reg_addr[3:0], reg_wdata[7:0];
// outputs reg_rdata[7:0], band[3:0], ratio[1:0], icp[2:0], trim[4:0], ring_en, pump_en, cap_iso,
// lock, lol, cal_fail, and three more outputs for which the analog blocks get pins:
//   free_run  high: the select counter holds SEL low, so the ring runs free with no realignment,
//             and the pump is off (band search).
//   vc_preset high: VCTRL is tied to its preset voltage, near the middle of the control window.
//   clk_en    the output buffer's enable (CLKOUT held low while it is low; the buffer
//             synchronises it to the ring's clock and is reset while the ring is parked). High
//             only while locked: from the cycle after lock rises, in LOCKED with lock high; it
//             falls at once (at the same clk_ref edge as lock) at loss of lock, a restart, FAIL
//             and a standby request, and at the edge that takes a ratio write, three cycles
//             before the ratio pins change (lock falls a cycle after it, ring_en a cycle after
//             lock, the ratio pins a cycle after ring_en). On a standby request it falls one
//             reference cycle before ring_en, so that the buffer's synchroniser clocks the low
//             level through before the ring parks. Low through reset, PRESET_WAIT, the band
//             search, the prep, SETTLE, TRIM and LOCK_DETECT, so that the free-running ring (up
//             to about 1.4 GHz for about 10.5 us) never reaches the spine. Lock and clk_en also
//             fall with no clk_ref edge when the lost-reference watchdog fires (below).
//
// Clocks and crossings
//   clk_ref: the 100 MHz reference; every register but the edge counter and the lost-reference
//            watchdog runs on it.
//   div32:   the ring output divided by 32 (up to about 80 MHz, faster than half of clk_ref). An
//            8-bit counter clocked by div32 counts its rising edges and keeps a Gray copy; the Gray
//            value crosses into clk_ref through two flops and is decoded there. A window's count is
//            the difference of two decoded samples taken BS_WIN reference cycles apart, so no edge
//            is lost and the window is exact to one edge. The counter runs free (no enable): only
//            differences are used. The difference of the decoded sample and the window's start
//            is registered every cycle (BS_DEC = 1), and the band decision reads that register a
//            cycle after the window's end, so that the Gray decode and the subtraction sit in
//            one cycle and the decision in the next.
//   rst_n:   asynchronous active-low reset, asserted at once (every flop and so every output,
//            clk_en and ring_en among them, drops at once, with no clock), released through two
//            clk_ref flops.
//            The edge counter is reset by rst_n directly: the ring (and so div32) is parked while
//            rst_n is low and for the RESET state after it, so its release never meets a div32
//            edge.
//   early, standby: asynchronous to clk_ref (EARLY changes just after the reference edge, on the
//            replaced ring edge), each through two clk_ref flops.
//   The lost-reference watchdog (ibrim_ref_watch, in the div32 domain, reset by rst_n directly):
//            a clk_ref flop toggles every REFWD_DIV = 8 reference cycles (80 ns); it crosses
//            into div32 through two flops, and a 5-bit count of div32 rising edges with no
//            change of it raises ref_lost at the REFWD_MAX = 12th. While clk_ref runs, DIV32's
//            samples of the toggle change at least every 7 edges for any ring from 260 MHz to
//            2.5 GHz at any phase (a count of the sampling, not a simulation); only a ring near
//            200 MHz (a DIV32 period near twice the toggle's half period) could alias. ref_lost
//            gates lock and clk_en at the outputs (lock = lock flop AND NOT ref_lost, the same
//            for clk_en), so both fall with no clk_ref edge. When clk_ref runs again the clk_ref
//            domain sees ref_lost through two flops: it sets the sticky EVENTS bit 0 and starts
//            a new calibration (as a restart; in STANDBY the wake then runs one), and a cycle
//            later clears the watchdog (an asynchronous clear; at its release ref_lost's D is 0, the
//            count's first step may be lost). Its lock flop is low by then, so the gated lock has no glitch when ref_lost falls.
//            Latency from the last clk_ref rising edge to lock and clk_en low: at most
//            (REFWD_MAX + 3) DIV32 periods, at least (REFWD_MAX - 1) periods less 80 ns; in the
//            logic bench (case ref_lost, DIV32 at the ring's slowest, the -40 C table's band at
//            the bottom of VCTRL's range) 430 ns with clk_ref held high and 435 ns held low at
//            N = 10 (DIV32 at 28.7 MHz), 767 ns at N = 6 (17.2 MHz). With REF held high or low
//            the ring runs on (the transistor loop at tt, benches/loop.sp with REF held from
//            55.5 or 60.5 ns: the PFD's DN side pumps VCTRL to 0 V within 50 to 90 ns and the
//            ring goes on at about 800 MHz, DIV32 at about 25 MHz: a latency of at most 0.63 us
//            by the bound). Were DIV32 to stop too, nothing in the logic would have a clock and
//            lock would hold (the logic bench records that as a figure, no pass).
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
// and lol, cal_fail are flops; lock and clk_en are a clk_ref flop AND NOT the watchdog's
// ref_lost flop; reg_rdata is a combinational read of reg_addr. The ratio pins take a new ratio
// only in a cycle whose ring_en pin, and next ring_en, are low: the enable retimer has parked
// the ring at REF's fall before N changes, so the closed loop never runs a cycle at the new N
// before the prep.
//
// Sequencer (status register bits [7:4]):
//   0 RESET       RST_CYC cycles; ring parked (ring_en 0), pump off, VCTRL preset. Then
//                 PRESET_WAIT, or STANDBY when standby is high at RESET's end (standby held
//                 through reset parks at once, with no ring_en pulse; the wake runs a full
//                 calibration).
//   9 PRESET_WAIT before every band search (from RESET, and at every new calibration without
//                 the band override): PRESET_CYC = 96 cycles with the ring parked (ring_en 0),
//                 vc_preset 1, free_run 1, pump_en 0, band 1000 on the pins, so that VCTRL has
//                 settled on its preset when the first trial's ring starts. The lpf bench puts
//                 VCTRL within 1 mV of the preset 0.57 to 0.81 us after PRE rises from 0.3 V over
//                 the corners and their temperature ends (ibrim_lpf's header); taken as one time
//                 constant of 0.136 us from the slowest (0.81 us for 388 mV to 1 mV), 96 cycles are
//                 7.1 of them, and the first window opens BS_WAIT - 1 cycles later still (about
//                 1.0 us after vc_preset rose): a step of 0.7 V, rail to preset, is then within
//                 0.6 mV. It costs 96 cycles (0.96 us) of every band search.
//   1 BAND_SEARCH ring free-running at the VCTRL preset (free_run 1, vc_preset 1, pump_en 0).
//                 SAR over B3..B0, MSB first: each trial band waits BS_WAIT cycles, then DIV32
//                 edges are counted over BS_WIN = 128 cycles, and the trial is decided BS_DEC + 1
//                 cycles later (BS_WAIT + BS_WIN + 1 + BS_DEC = 138 cycles a trial). Target =
//                 4 x N (24, 32, 40).
//                 Rule: a trial keeps its bit (slower) when count >= target, so the SAR ends on
//                 the slowest band B whose count reached the target; the trials of B and of B + 1
//                 are always among those made (B's at its lowest set bit, B + 1's at B's lowest
//                 clear bit), and the search moves to B + 1 when B + 1's count lies nearer the
//                 target (ties, B = 0 and B = 15 keep B). The chosen band's count is the one of
//                 its own trial (the count register); only when the SAR ends on band 0, which no
//                 trial counted, a fifth window counts it. cal_fail when that count is off the
//                 target by more than target / 8 (3, 4, 5 edges for N = 6, 8, 10; FAIL_CAUSE 1).
//                 With the band override in effect, the search is skipped.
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
//                 lock and relock, and no standby current. A failed band search goes to FAIL,
//                 which parks the loop.
//   2 SETTLE      loop closed (free_run 0, vc_preset 0, pump_en 1) for SETTLE_CYC cycles.
//   3 TRIM        the calibration trim: SAR over the trim in offset binary, from T = 0: each trial
//                 code waits TR_SETTLE cycles, then EARLY is voted over TR_VOTE cycles; a trial
//                 keeps its bit (more positive T) unless EARLY was high in more than half of the
//                 votes. Of the final code u and u + 1 (both among the trials) the one whose vote
//                 lay nearer half is chosen (ties keep u), then voted once more: cal_fail when the
//                 code is +15 and EARLY was low in more than half (still pushing up) or -16 and
//                 high in more than half (still pushing down). With the trim override on, the
//                 search is skipped: the trim pins carry the TRIM register's code from SETTLE on
//                 and the background trim starts from it. A trim at an end: FAIL_CAUSE 2.
//   4 LOCK_DETECT runs the background trim: every BG_PER = 32 cycles (an update), EARLY is voted
//                 over the last BG_VOTE = 16 of them (the first BG_SETTLE = 16 let the loop settle
//                 on the last step) and the trim steps one code: down when EARLY was high in more
//                 than half of the votes, up when it was low in more than half, not at a tie. At
//                 the sampler's zero the trim so dithers between two adjacent codes, and EARLY
//                 toggles, with or without noise at the sampler. A step is a reversal when it goes
//                 the other way from the step before it (a tie between them does not matter).
//                 Lock rises at the update that makes the LD_REV = 2nd reversal with the trim
//                 within one code of an anchor (so after three updates at least: a step, then two
//                 reversals). The anchor starts as the calibration's code; an update that takes
//                 the trim more than one code from it makes the code the step came from the
//                 anchor, and the count of reversals starts again (so a dither over three codes,
//                 about the middle one, is lock too). No lock within LD_MAX cycles: a new
//                 calibration, and after CAL_TRIES such time-outs in a row, cal_fail (FAIL_CAUSE
//                 3).
//   5 LOCKED      the hold: the trim stays on a held code h. s is the vote's direction last seen
//                 at h (up: EARLY low in more than half of the votes; down; none: a tie). At lock,
//                 h is one of the two codes of the reversal that made lock: the calibration's code
//                 (TRIM_FOUND) when it is one of them, else the anchor when it is, else the code
//                 the step went to; s points from h to the other code (so the two straddle the
//                 sampler's zero). At every update (the same vote as above):
//                 - on h: a tie does nothing; a vote equal to s advances a counter, and the
//                   PROBE_PER = 16th such vote makes a probe: the trim steps to h + s for one
//                   update; a vote against s (the zero has crossed h) sets s to it and probes at
//                   once; with no s (a tie was last seen), a vote sets s and counts as the first.
//                   Once probes on both sides of h have come back in a row (no move between),
//                   the zero lies at h within the loop's settling residual, and a vote on h is
//                   the settling from the last probe: a vote against s then sets s and counts
//                   as the first of PROBE_PER (no probe at once), so the probes alternate sides
//                   every PROBE_PER + 1 updates; a move of h (onward, or a tie at the probe
//                   code), a lock and a wake clear that. (Without it, a zero on h's offset made
//                   every vote after a return point back and the trim went over three codes,
//                   one code every update.)
//                 - on the probe code h + s: a vote back (against s): the two codes still
//                   straddle the zero; the trim returns to h and the counter restarts. A vote
//                   onward (equal to s): the zero has moved; h becomes the probe code and the next
//                   code is probed at once (a walk, one code an update). A tie: h becomes the
//                   probe code, with no s, and holds.
//                 Loss of lock (lol rises, lock and clk_en fall, a new calibration starts at
//                 PRESET_WAIT) when (a) a probe made at once on a vote against s meets a vote
//                 onward at the next update (a gross loss: the zero moved past a whole code
//                 within two updates, far beyond any drift that the hold follows), (b) WALK_LOL =
//                 4 onward votes in a row move h after a probe due by the count (the trim walked
//                 4 codes, about 20 ps, from the code it held: a drift too fast to follow), or
//                 (c) a probe would go past an end of the trim's range (+15 up, -16 down); the
//                 new calibration's trim then ends in cal_fail if the offset is still out of
//                 range. Latency: a gross loss against s, 2 updates from the first update whose
//                 vote window it fills (the logic bench's cases gross_lol and loss_of_lock: 63
//                 cycles, 0.63 us, from a jump of the ring to 5 % off, and 40 % off, beyond
//                 VCTRL's reach, just after a probe returned; at most 3 updates plus 18 cycles,
//                 114 cycles, when the jump's first vote is split and goes with s); a loss with
//                 the vote equal to s (or against it once both sides of h came back), up to
//                 PROBE_PER + WALK_LOL = 20 updates (640 cycles, 6.4 us; 639 in both cases), the
//                 first PROBE_PER of them before the probe: on h the vote of a quiet hold and of
//                 a gross loss toward s are the same (EARLY alone, one sign a cycle, with no
//                 probe), and a DIV32 count can't see it either (with realignment on, the select
//                 counter passes exactly N output edges a reference cycle), so only a probe tells
//                 them apart; a probe every update or two would raise the hold's spur (the
//                 probe's duty from 1/17 to 1/2 or 1/3), and the probe's period was kept. A slow
//                 drift is followed by the hold's rule (the logic bench's case trim_drift, 1 ps
//                 per 100 cycles: no lol while the trim can follow).
//                 Bounded recalibration: a count of loss-of-lock recalibrations that a lock does
//                 not clear until it has held LOCK_CLR = 65536 cycles (0.66 ms); after
//                 RECAL_MAX = 3 recalibrations, each lost within that, the next loss of lock ends
//                 in FAIL with cal_fail (FAIL_CAUSE 4) in place of a recalibration. The count of
//                 lock-detection time-outs (CAL_TRIES) is cleared at every lock, as before.
//   6 STANDBY     entered from any state but RESET while standby is high (and from RESET's end
//                 when standby is high then): lock 0 and clk_en 0 at the entry, ring_en 0 a cycle
//                 later, then pump_en 0 and cap_iso 1 (vc_preset and free_run 0) a reference
//                 cycle after ring_en, with the ring parked (the pins hold their values in the
//                 entry's first cycle); band and trim held (the pins as they were, the band
//                 search's and the calibration trim's trial codes too); the background trim and
//                 the hold stop as they are (an update due in the entry's cycle is not made). A
//                 restart (or a lost reference) that reaches the state machine in the entry's
//                 cycle is kept: the wake then runs a full calibration at the new registers. A
//                 standby taken inside the prep of a wake from the hold keeps the hold's history
//                 (its wake relocks by the hold's rule, as the first would have). On wake
//                 (standby low, from STANDBY's second cycle on):
//                 PUMP_PREP (cap_iso 0, then pump_en 1, the ring still parked), then ring_en 1 and
//                 LOCK_DETECT, with no band search, when a calibration had finished its trim;
//                 otherwise a full calibration. After a wake from the hold (LOCKED) the trim goes
//                 back to h at the wake (a probe under way when standby came is dropped), h and s
//                 are kept, and the first update decides: a vote equal to s or a tie is lock
//                 again, on h, and the first probe comes at the next update (so the straddle is
//                 checked within two updates of the prep); a vote against s steps the trim as the
//                 lock detector does, with h as the anchor and LD_REV - 1 reversals counted, so
//                 that the next reversal within one code of h is lock; otherwise lock detection
//                 goes on as in a cold lock.
//   7 FAIL        cal_fail 1, clk_en 0, the loop parked: ring_en 0 at once, then pump_en 0 and
//                 vc_preset 1 (free_run 1, cap_iso 0) a reference cycle later, with the ring
//                 parked, so VCTRL rests on its preset (the logic bench reads 0.6000 V, the
//                 bench's preset, in FAIL); band and trim pins keep the last codes. Left by a
//                 restart, a ratio write or a standby toggle (a full calibration at the wake).
//                 Every other wait is bounded by a counter. FAIL_CAUSE gives the cause: 1 band
//                 (the band search's count off its target), 2 trim (the calibration trim at an
//                 end of its range, still pushing), 3 time-out (no lock within CAL_TRIES lock
//                 detections), 4 lock lost RECAL_MAX + 1 times, 5 an illegal state (the state
//                 register held a code that is not a state); a write of 1 to STATUS bit 2 clears
//                 cal_fail and FAIL_CAUSE together (0, none).
//   A restart (control register bit 0, a valid ratio write, or a write that clears BAND_OVR
//   while the band override is in effect) starts a new calibration from PRESET_WAIT (from
//   PUMP_PREP with the band override) in any state but RESET; in STANDBY, and in the cycle that
//   standby is taken, it makes the wake do a full calibration. A lost reference seen when
//   clk_ref runs again acts as a restart. Every new calibration (the
//   end of RESET, a restart, a loss of lock, a time-out, a wake to a full calibration) captures
//   the overrides (BAND_OVR with BAND, TRIM_OVR with TRIM, ICP_OVR with ICP) and the ratio: they
//   take effect then, not at the write, so that the loop never runs closed on a band, trim or
//   current changed under it. A restart (bit 0 or a ratio write) clears the count of
//   recalibrations; lol and cal_fail stay set (sticky status).
//
// The hold's probe: with nothing moving and no noise, the trim sits on h and steps one code
// (one trim step, about 5 ps of static phase offset) to h + s for one update (BG_PER = 32
// reference cycles, 0.32 us) every PROBE_PER + 1 = 17 updates (544 reference cycles, 5.44 us):
// a pulse of one trim step with a duty of 1/17, a period of 544 reference cycles (a repetition
// rate of 183.8 kHz) and a width of 32 reference cycles. (It replaced the dither of the first
// cut, which moved the offset by +-half a step at 1.56 MHz, inside the jitter's 1-50 MHz band.)
//
// Timings in reference cycles (clk_ref): RESET 4 (after the 2-cycle reset release);
// PRESET_WAIT 96; BAND_SEARCH 4 windows of 138 = 552 (5 = 690 when the SAR ends on band 0);
// PUMP_PREP 25; SETTLE 64; TRIM 6 votes of 40 = 240; LOCK_DETECT at least 3 updates of 32 = 96
// (1 update after a wake from LOCKED); a wake: 2 cycles of the standby synchroniser, PUMP_PREP
// 25, then LOCK_DETECT. In the logic bench (cocotb against the model; the run of this revision,
// `signoff sim signoff/ibrim.toml logic --corner tt`) lock rose 1078 cycles after rst_n at
// N = 6, 8 and 10 (982 of ibrim.model.sequence_cycles and PRESET_WAIT's 96), with a noiseless
// sampler and with 3 ps rms of noise at it, 59 cycles after the wake from 100 us of standby and
// 60 after a second standby inside the wake's prep; loss of lock and the lost reference as
// above (LOCKED, Clocks and crossings).
//
// Register map (8-bit, reg_addr[3:0]; writes on clk_ref when reg_we; reads combinational):
//   0x0 CTRL        RW [0] RESTART (write 1: restart calibration; reads 0), [1] BAND_OVR (a
//                      calibration uses the BAND register instead of the band search's band),
//                      [2] TRIM_OVR (a calibration skips its trim search and starts the trim at
//                      the TRIM register's code; the background trim runs from there),
//                      [3] ICP_OVR (the ICP register instead of the ratio's table current). Each
//                      override (with its value register) takes effect at the next calibration's
//                      start; a write that clears BAND_OVR while it is in effect is a restart.
//                      Reset 0.
//   0x1 BAND        RW [3:0] band override value. Reset 0.
//   0x2 RATIO       RW [1:0] ratio code (a write of 11 is ignored; a valid write restarts
//                      calibration, and the ratio pins take it at the restart, a cycle after
//                      the ring parks: three cycles after the write's edge). Reset 10 (N = 10).
//   0x3 ICP         RW [2:0] pump current override value. Reset 2 (the table's value for N = 10).
//   0x4 TRIM        RW [4:0] trim start code for TRIM_OVR, two's complement. Reset 0.
//   0x5 STATUS      RW1C [0] lock (RO, the lock pin), [1] lol, [2] cal_fail (each sticky: set
//                      by its event, cleared by a write of 1 to its bit; a write of 0 leaves it;
//                      an event in the cycle of the write sets it; the write that clears
//                      cal_fail clears FAIL_CAUSE too), [3] calibrated (RO), [7:4] state (RO:
//                      0 RESET, 1 BAND_SEARCH, 2 SETTLE, 3 TRIM, 4 LOCK_DETECT, 5 LOCKED,
//                      6 STANDBY, 7 FAIL, 8 PUMP_PREP, 9 PRESET_WAIT).
//   0x6 BAND_FOUND  RO [3:0] the band that calibration found.
//   0x7 TRIM_FOUND  RO [4:0] the trim that the calibration trim found (or the TRIM_OVR start).
//   0x8 COUNT       RO [7:0] DIV32 edges of the chosen band's window in the band search.
//   0x9 TRIM_NOW    RO [4:0] the trim code on the pins now (the background trim's or the hold's).
//   0xA LOL_COUNT   RW [7:0] losses of lock, saturating at 255; a write of any value clears it.
//                      Reset 0.
//   0xB FAIL_CAUSE  RO [2:0] the cause of the last failure: 0 none, 1 band, 2 trim, 3 time-out,
//                      4 lock lost RECAL_MAX + 1 times, 5 an illegal state (FAIL above); cleared
//                      to 0 with cal_fail (a write of 1 to STATUS bit 2). Reset 0.
//   0xC EVENTS      RW1C [0] REF_LOST: the lost-reference watchdog fired (sticky: set when
//                      clk_ref runs again after it, cleared by a write of 1; it also reads 1
//                      while the watchdog's flag is up, with clk_ref stopped, as the read is
//                      combinational). Reset 0.
//   other addresses (0xD to 0xF) read 0; writes to RO or unused addresses are ignored. Registers take writes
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

// The lost-reference watchdog, in the div32 domain (it needs no clk_ref): a toggle that the clk_ref
// domain flips every REFWD_DIV reference cycles crosses into div32 through two flops; ref_lost
// rises when REFWD_MAX div32 rising edges have passed with no change of it, and falls when the
// clk_ref domain acknowledges it (clr high, an asynchronous clear: the clk_ref domain sees
// ref_lost through its own two flops once the reference is back). Every flop is reset by rst_n
// directly (asynchronous), as the edge counter.
module ibrim_ref_watch #(
    parameter int MAXC = 12
) (
    input  logic div32,
    input  logic rst_n,
    input  logic tog,        // from the clk_ref domain
    input  logic clr,        // from the clk_ref domain: the loss was seen
    output logic ref_lost
);
  logic t1, t2, t3;
  logic [4:0] wd;
  logic wd_rst_n;
  assign wd_rst_n = rst_n && !clr;
  always_ff @(posedge div32 or negedge wd_rst_n)
    if (!wd_rst_n) begin
      t1       <= 1'b0;
      t2       <= 1'b0;
      t3       <= 1'b0;
      wd       <= '0;
      ref_lost <= 1'b0;
    end else begin
      t1 <= tog;
      t2 <= t1;
      t3 <= t2;
      if (t2 != t3) wd <= '0;
      else if (wd != 5'(MAXC)) wd <= wd + 5'd1;
      if (t2 != t3) ref_lost <= 1'b0;
      else if (wd == 5'(MAXC - 1)) ref_lost <= 1'b1;
    end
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
    output logic       vc_preset,
    output logic       clk_en
);
  // ---- states
  localparam logic [3:0] S_RESET = 4'd0, S_BAND = 4'd1, S_SETTLE = 4'd2, S_TRIM = 4'd3,
                         S_LOCKDET = 4'd4, S_LOCKED = 4'd5, S_STANDBY = 4'd6, S_FAIL = 4'd7,
                         S_PREP = 4'd8, S_PRESET = 4'd9;
  // ---- where PUMP_PREP goes when it ends
  localparam logic P_SETTLE = 1'b0, P_WAKE = 1'b1;
  // ---- causes of a failure (FAIL_CAUSE)
  localparam logic [2:0] F_NONE = 3'd0, F_BAND = 3'd1, F_TRIM = 3'd2, F_TIMEOUT = 3'd3,
                         F_LOL = 3'd4, F_STATE = 3'd5;
  // ---- waits, in reference cycles
  localparam int RST_CYC = 4;
  localparam int PRESET_CYC = 96;     // PRESET_WAIT: the ring parked, VCTRL on its preset
  localparam int BS_WAIT = 8;
  localparam int BS_WIN = 128;
  localparam int BS_DEC = 1;          // the window's count registered before the band decision
  localparam int PREP_CYC = 24;       // pump_en high, ring and PFD held, before ring_en rises
  localparam int SETTLE_CYC = 64;
  localparam int TR_SETTLE = 24;
  localparam int TR_VOTE = 16;
  localparam int BG_PER = 32;         // background trim: one update every BG_PER cycles
  localparam int BG_SETTLE = 16;      // of which the first BG_SETTLE are not voted
  localparam int BG_VOTE = BG_PER - BG_SETTLE;
  localparam int LD_REV = 2;          // lock: reversals within one code of the anchor
  localparam int LD_MAX = 512;
  localparam int WALK_LOL = 4;        // lol: codes walked in a row one way
  localparam int PROBE_PER = 16;      // hold: updates voting s between probes
  localparam int CAL_TRIES = 2;
  localparam int RECAL_MAX = 3;       // lol recalibrations before FAIL, unless a lock held
  localparam int LOCK_CLR = 65536;    // cycles of a held lock that clear the recalibrations
  localparam int REFWD_DIV = 8;       // lost reference: the watchdog's toggle flips every 8 cycles
  localparam int REFWD_MAX = 12;      // div32 edges with no flip that are a lost reference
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
                         A_TRIM_FOUND = 4'h7, A_COUNT = 4'h8, A_TRIM_NOW = 4'h9,
                         A_LOL_COUNT = 4'hA, A_FAIL_CAUSE = 4'hB, A_EVENTS = 4'hC;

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

  // ---- lost reference: the watchdog's toggle and its acknowledgement (clk_ref domain)
  logic [2:0] wd_div;
  logic wd_tog, wd_clr, ref_lost, ref_lost_s, ref_lost_q, ref_lost_rise, ref_lost_st;
  always_ff @(posedge clk_ref or negedge rst_i_n)
    if (!rst_i_n) begin
      wd_div     <= '0;
      wd_tog     <= 1'b0;
      wd_clr     <= 1'b0;
      ref_lost_q <= 1'b0;
    end else begin
      wd_div <= wd_div + 3'd1;
      if (wd_div == 3'(REFWD_DIV - 1)) wd_tog <= !wd_tog;
      wd_clr     <= ref_lost_s;
      ref_lost_q <= ref_lost_s;
    end
  ibrim_ref_watch #(.MAXC(REFWD_MAX)) u_refwd (
      .div32(div32), .rst_n(rst_n), .tog(wd_tog), .clr(wd_clr), .ref_lost(ref_lost)
  );
  ibrim_sync2 u_sync_lost (.clk(clk_ref), .rst_n(rst_i_n), .d(ref_lost), .q(ref_lost_s));
  assign ref_lost_rise = ref_lost_s && !ref_lost_q;

  // ---- register block
  logic band_ovr, trim_ovr, icp_ovr, restart_req;
  logic [3:0] r_band;
  logic [1:0] r_ratio;
  logic [2:0] r_icp;
  logic [4:0] r_trim;
  // the overrides as a calibration's start captured them (in effect until the next restart)
  logic band_ovr_c, trim_ovr_c, icp_ovr_c;
  logic [3:0] r_band_c;
  logic [1:0] ratio_c;
  logic [2:0] r_icp_c;
  logic [4:0] r_trim_c;
  // writes that the sequencer acts on
  logic w_ctrl, w_ratio, w_status, w_lolcnt, w1c_lol, w1c_fail;
  assign w_ctrl   = reg_we && (reg_addr == A_CTRL);
  assign w_ratio  = reg_we && (reg_addr == A_RATIO) && (reg_wdata[1:0] != 2'b11);
  assign w_status = reg_we && (reg_addr == A_STATUS);
  assign w_lolcnt = reg_we && (reg_addr == A_LOL_COUNT);
  assign w1c_lol  = w_status && reg_wdata[1];
  assign w1c_fail = w_status && reg_wdata[2];
  logic w1c_ref;
  assign w1c_ref  = reg_we && (reg_addr == A_EVENTS) && reg_wdata[0];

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
            // a restart, or the band override cleared while it is in effect (its band is on the
            // pins with the loop closed: a new calibration searches the band)
            restart_req <= reg_wdata[0] || (band_ovr_c && !reg_wdata[1]);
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

  // ---- per-ratio values (of the ratio on the pins)
  logic [2:0] icp_tab, icp_fast;
  logic [7:0] target, tol;
  always_comb begin
    case (ratio_c)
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
  logic [7:0] cnt_start, win_q, c_keep, c_rej, count_found;
  logic [4:0] u_try, trim_cal;
  logic [4:0] ones, o_keep, o_rej;
  logic       lock_q, lol_q, cal_fail_q, calibrated, clk_en_q;
  logic [1:0] tries;
  logic [1:0] recal;         // lol recalibrations not cleared by a held lock
  logic [15:0] lk_tmr;       // cycles of the present lock (to LOCK_CLR - 1)
  logic [7:0] lol_cnt;       // lock losses (saturating)
  logic [2:0] fail_cause;
  // background trim and its lock detector (LOCK_DETECT)
  logic [4:0] trim_bg;       // the trim code outside TRIM (two's complement)
  logic [4:0] bg_tmr;        // 0 .. BG_PER - 1
  logic [4:0] bg_ones;       // EARLY-high votes of the present update
  logic       has_dir;       // a step has been made since the calibration trim
  logic       last_up;       // direction of the last step (1: up)
  logic [2:0] walk;          // steps (LOCK_DETECT) or moves of the hold (LOCKED) in a row
  logic [4:0] anchor;        // lock detection: the anchor code
  logic [1:0] nrev;          // reversals within one code of the anchor (saturating)
  // the hold (LOCKED)
  logic [4:0] hold_h;        // the held code
  logic       s_up, s_dn;    // s: the vote last seen at the held code (neither: a tie)
  logic       probing;       // the trim is on the probe code hold_h + s
  logic [4:0] pcnt;          // updates voting s since the last probe
  logic       pforce;        // the first probe after a relock comes at the next update
  logic       hret, hret_up; // the last probe from h returned (no move since), and its side
  logic       hcen;          // probes on both sides of h came back in a row: the zero is at h
  logic       pnow;          // the probe under way was made at once, on a vote against s
  logic       wake_hold;     // lock detection after a wake from LOCKED: the hold's rule first
  logic       was_locked;    // STANDBY was entered from the hold (LOCKED, or its wake)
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
  logic       bg_upd, bg_vup, bg_vdn, bg_tie, bg_at_max, bg_at_min, bg_sup, bg_sdn, bg_step;
  logic       bg_rev, bg_in, bg_lock;
  logic [2:0] walk_next;
  logic [5:0] bg_diff;
  logic [1:0] nrev_next;
  logic [4:0] lk_h;
  logic       lk_up;
  always_comb begin
    win     = win_q;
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
    bg_tie      = !bg_vup && !bg_vdn;
    bg_at_max   = (trim_bg == 5'b01111);
    bg_at_min   = (trim_bg == 5'b10000);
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
    // the held code at lock: of the two codes of the reversal that made lock (trim_bg and
    // trim_step), the calibration's code, else the anchor, else the code on the pins; s points
    // from it to the other code
    if (trim_cal == trim_bg || trim_cal == trim_step) lk_h = trim_cal;
    else if (anchor == trim_bg || anchor == trim_step) lk_h = anchor;
    else lk_h = trim_step;
    lk_up = (lk_h == trim_bg) ? bg_sup : !bg_sup;
  end

  // the hold's update (LOCKED, at bg_upd): next held code, s, probe, trim and loss of lock
  logic [4:0] hd_h, hd_trim, hd_pcnt, hd_p, hd_pp;
  logic       hd_sup, hd_sdn, hd_probing, hd_lol, hd_vs, hd_vop, hd_ret, hd_ret_up, hd_cen;
  logic       hd_pnow;
  logic [2:0] hd_walk;
  logic       h_top, h_bot, p_top, p_bot;
  always_comb begin
    hd_vs   = (s_up && bg_vup) || (s_dn && bg_vdn);       // the vote is s
    hd_vop  = (s_up && bg_vdn) || (s_dn && bg_vup);       // the vote is against s
    h_top   = (hold_h == 5'b01111);
    h_bot   = (hold_h == 5'b10000);
    hd_p    = s_up ? hold_h + 5'd1 : hold_h - 5'd1;       // the probe code h + s
    p_top   = (hd_p == 5'b01111);
    p_bot   = (hd_p == 5'b10000);
    hd_pp   = s_up ? hd_p + 5'd1 : hd_p - 5'd1;           // the code after it
    hd_h       = hold_h;
    hd_sup     = s_up;
    hd_sdn     = s_dn;
    hd_probing = probing;
    hd_pcnt    = pcnt;
    hd_walk    = walk;
    hd_trim    = trim_bg;
    hd_lol     = 1'b0;
    hd_ret     = hret;
    hd_ret_up  = hret_up;
    hd_cen     = hcen;
    hd_pnow    = pnow;
    if (!probing) begin
      if (hd_vop && hcen) begin
        // both neighbours of h came back: the zero lies at h, and a vote against s is the
        // loop's settling from the last probe, not a crossing: s takes it, as the first count
        hd_sup  = bg_vup;
        hd_sdn  = bg_vdn;
        hd_pcnt = 5'd1;
      end else if (hd_vop || (!s_up && !s_dn && !bg_tie && pforce)) begin
        // against s (the zero crossed h), or a first direction where a probe is due: s takes
        // the vote and the trim probes at once
        hd_sup = bg_vup;
        hd_sdn = bg_vdn;
        if ((bg_vup && h_top) || (bg_vdn && h_bot)) hd_lol = 1'b1;
        else begin
          hd_trim    = bg_vup ? hold_h + 5'd1 : hold_h - 5'd1;
          hd_probing = 1'b1;
          hd_pcnt    = '0;
          hd_walk    = '0;
          hd_pnow    = hd_vop;
        end
      end else if (!s_up && !s_dn && !bg_tie) begin
        // a first direction at h: s takes it, and it is the first of PROBE_PER
        hd_sup  = bg_vup;
        hd_sdn  = bg_vdn;
        hd_pcnt = 5'd1;
      end else if (hd_vs || (pforce && bg_tie && (s_up || s_dn))) begin
        if (pforce || hd_pcnt == 5'(PROBE_PER - 1)) begin
          if ((s_up && h_top) || (s_dn && h_bot)) hd_lol = 1'b1;
          else begin
            hd_trim    = hd_p;
            hd_probing = 1'b1;
            hd_pcnt    = '0;
            hd_walk    = '0;
            hd_pnow    = 1'b0;
          end
        end else hd_pcnt = pcnt + 5'd1;
      end
      // a tie at h: nothing
    end else begin
      if (hd_vop) begin
        // back toward h: the two codes straddle the zero; the trim returns to h
        hd_trim    = hold_h;
        hd_probing = 1'b0;
        hd_pcnt    = '0;
        hd_walk    = '0;
        hd_ret     = 1'b1;
        hd_ret_up  = s_up;
        hd_pnow    = 1'b0;
        if (hret && (hret_up != s_up)) hd_cen = 1'b1;
      end else if (hd_vs) begin
        // onward: the zero moved; the probe code is held and the next probe follows at once
        // (a gross loss: onward from a probe made at once on a vote against s, the zero moved
        // past a code within two updates, far beyond a drift: lol at once)
        hd_h    = hd_p;
        hd_walk = walk + 3'd1;
        hd_ret  = 1'b0;
        hd_cen  = 1'b0;
        if (pnow || walk + 3'd1 >= 3'(WALK_LOL) || (s_up && p_top) || (s_dn && p_bot))
          hd_lol = 1'b1;
        else hd_trim = hd_pp;
      end else begin
        // a tie at the probe code: it is the held code
        hd_h       = hd_p;
        hd_sup     = 1'b0;
        hd_sdn     = 1'b0;
        hd_probing = 1'b0;
        hd_pcnt    = '0;
        hd_walk    = '0;
        hd_ret     = 1'b0;
        hd_cen     = 1'b0;
        hd_pnow    = 1'b0;
      end
    end
  end

  // a new calibration: the overrides and the ratio are captured; with the band override on it
  // starts at PUMP_PREP (no search, no preset)
  task automatic go_band();
    state      <= band_ovr ? S_PREP : S_PRESET;
    prep_to    <= P_SETTLE;
    prep_pre   <= 1'b0;
    tmr        <= '0;
    verify     <= 1'b0;
    sar_bit    <= 3'd3;
    band_try   <= 4'b1000;
    lock_q     <= 1'b0;
    clk_en_q   <= 1'b0;
    calibrated <= 1'b0;
    was_locked <= 1'b0;
    wake_hold  <= 1'b0;
    band_ovr_c <= band_ovr;
    trim_ovr_c <= trim_ovr;
    icp_ovr_c  <= icp_ovr;
    r_band_c   <= r_band;
    r_trim_c   <= r_trim;
    r_icp_c    <= r_icp;
    ratio_c    <= r_ratio;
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
    wake_hold  <= 1'b0;
  endtask

  // lock detection after a wake: after one from the hold, the held code is the anchor with
  // LD_REV - 1 reversals counted, and the first update takes the hold's rule
  task automatic go_lockdet_wake();
    state   <= S_LOCKDET;
    tmr     <= '0;
    bg_tmr  <= '0;
    bg_ones <= '0;
    if (was_locked) begin
      trim_bg   <= hold_h;
      anchor    <= hold_h;
      nrev      <= 2'(LD_REV - 1);
      has_dir   <= 1'b0;
      walk      <= '0;
      probing   <= 1'b0;
      wake_hold <= 1'b1;
    end else wake_hold <= 1'b0;
    was_locked <= 1'b0;
  endtask

  task automatic go_fail(input logic [2:0] cause);
    state      <= S_FAIL;
    tmr        <= '0;
    probing    <= 1'b0;
    lock_q     <= 1'b0;
    clk_en_q   <= 1'b0;
    cal_fail_q <= 1'b1;
    fail_cause <= cause;
    calibrated <= 1'b0;
    was_locked <= 1'b0;
    wake_hold  <= 1'b0;
  endtask

  // loss of lock: a new calibration, or FAIL after RECAL_MAX recalibrations not cleared
  task automatic go_lol();
    lol_q   <= 1'b1;
    lol_cnt <= w_lolcnt ? 8'd1 : ((lol_cnt == 8'hFF) ? lol_cnt : lol_cnt + 8'd1);
    if (recal == 2'(RECAL_MAX)) go_fail(F_LOL);
    else begin
      recal <= recal + 2'd1;
      go_band();
    end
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
      win_q       <= '0;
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
      clk_en_q    <= 1'b0;
      calibrated  <= 1'b0;
      tries       <= '0;
      recal       <= '0;
      lk_tmr      <= '0;
      lol_cnt     <= '0;
      fail_cause  <= F_NONE;
      trim_bg     <= 5'd0;
      bg_tmr      <= '0;
      bg_ones     <= '0;
      has_dir     <= 1'b0;
      last_up     <= 1'b0;
      walk        <= '0;
      anchor      <= 5'd0;
      nrev        <= '0;
      hold_h      <= 5'd0;
      s_up        <= 1'b0;
      s_dn        <= 1'b0;
      probing     <= 1'b0;
      pcnt        <= '0;
      pforce      <= 1'b0;
      hret        <= 1'b0;
      hret_up     <= 1'b0;
      hcen        <= 1'b0;
      pnow        <= 1'b0;
      ref_lost_st <= 1'b0;
      wake_hold   <= 1'b0;
      was_locked  <= 1'b0;
      prep_to     <= P_SETTLE;
      prep_pre    <= 1'b0;
      band_ovr_c  <= 1'b0;
      trim_ovr_c  <= 1'b0;
      icp_ovr_c   <= 1'b0;
      r_band_c    <= 4'd0;
      r_trim_c    <= 5'd0;
      r_icp_c     <= ICP_TABLE[8:6];
      ratio_c     <= 2'b10;
    end else begin
      // the band search's window count, registered: the decision reads it a cycle later
      win_q <= cnt_now - cnt_start;
      // clk_en: high from the cycle after lock rises; every exit from the hold clears it at once
      clk_en_q <= (state == S_LOCKED) && lock_q;
      // sticky status: cleared by a write of 1 (a new event in the same cycle sets it again)
      if (w1c_lol) lol_q <= 1'b0;
      if (w1c_fail) begin
        cal_fail_q <= 1'b0;
        fail_cause <= F_NONE;
      end
      if (w1c_ref) ref_lost_st <= 1'b0;
      if (ref_lost_rise) ref_lost_st <= 1'b1;
      if (w_lolcnt) lol_cnt <= '0;
      // a ratio write: the clock to the spine stops now, before the ratio reaches the pins
      if (w_ratio) clk_en_q <= 1'b0;

      // the background trim's vote runs in LOCK_DETECT and LOCKED
      if (state == S_LOCKDET || state == S_LOCKED) begin
        if (bg_upd) begin
          bg_tmr  <= '0;
          bg_ones <= '0;
        end else begin
          bg_tmr <= bg_tmr + 1'b1;
          if (bg_tmr >= 5'(BG_SETTLE)) bg_ones <= bg_ones_fin;
        end
      end

      if (state != S_RESET && state != S_STANDBY && standby_s) begin
        // the background trim stops as it is: an update due in this cycle is not made
        state      <= S_STANDBY;
        tmr        <= '0;
        lock_q     <= 1'b0;
        clk_en_q   <= 1'b0;
        // the hold's history is kept through a second standby inside the wake's prep
        was_locked <= (state == S_LOCKED) || (state == S_LOCKDET && wake_hold) ||
                      (state == S_PREP && prep_to == P_WAKE && was_locked);
        if (restart_req || ref_lost_rise) begin
          // a restart (or a lost reference) in the cycle that standby is taken: kept, the wake
          // runs a full calibration
          tries      <= '0;
          recal      <= '0;
          calibrated <= 1'b0;
          was_locked <= 1'b0;
        end
      end else if (state != S_RESET && (restart_req || ref_lost_rise)) begin
        tries <= '0;
        recal <= '0;
        if (state == S_STANDBY) begin
          calibrated <= 1'b0;
          was_locked <= 1'b0;
        end else go_band();
      end else begin
        case (state)
          S_RESET:
          if (tmr == 10'(RST_CYC - 1)) begin
            if (standby_s) begin
              // standby held through reset: parked at once, a full calibration at the wake
              state <= S_STANDBY;
              tmr   <= '0;
            end else go_band();
          end else tmr <= tmr + 1'b1;

          S_PRESET:
          if (tmr == 10'(PRESET_CYC - 1)) begin
            state <= S_BAND;
            tmr   <= '0;
          end else tmr <= tmr + 1'b1;

          S_BAND: begin
            tmr <= tmr + 1'b1;
            if (tmr == 10'(BS_WAIT)) cnt_start <= cnt_now;
            if (tmr == 10'(BS_WAIT + BS_WIN + BS_DEC)) begin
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
                  if (bs_out) go_fail(F_BAND);
                  else go_prep(P_SETTLE, 1'b1);
                end
              end else begin
                count_found <= win;
                band_cal    <= band_try;
                if ((win > target + tol) || (win + tol < target)) go_fail(F_BAND);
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
            if (trim_ovr_c) trim_bg <= r_trim_c;
            if (tmr == 10'(SETTLE_CYC - 1)) begin
              if (trim_ovr_c) go_lockdet_cal(r_trim_c);
              else go_trim();
            end else tmr <= tmr + 1'b1;
          end

          S_TRIM:
          if (trim_ovr_c) go_lockdet_cal(r_trim_c);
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
                if ((u_try == 5'd31 && early_min) || (u_try == 5'd0 && early_maj))
                  go_fail(F_TRIM);
                else go_lockdet_cal(u_try ^ 5'b10000);
              end
            end
          end

          S_LOCKDET: begin
            tmr <= tmr + 1'b1;
            if (bg_upd && wake_hold && (hd_vs || bg_tie)) begin
              // a wake from the hold: the vote is s or a tie, so h still straddles the zero
              // with h + s: lock again on h, and the first probe at the next update
              state     <= S_LOCKED;
              lock_q    <= 1'b1;
              lk_tmr    <= '0;
              probing   <= 1'b0;
              pcnt      <= '0;
              walk      <= '0;
              pforce    <= 1'b1;
              hret      <= 1'b0;
              hcen      <= 1'b0;
              pnow      <= 1'b0;
              wake_hold <= 1'b0;
            end else if (bg_upd && bg_lock) begin
              // lock: the hold starts on lk_h, s toward the other code of the reversal
              state     <= S_LOCKED;
              lock_q    <= 1'b1;
              lk_tmr    <= '0;
              tries     <= '0;
              trim_bg   <= lk_h;
              hold_h    <= lk_h;
              s_up      <= lk_up;
              s_dn      <= !lk_up;
              probing   <= 1'b0;
              pcnt      <= '0;
              walk      <= '0;
              pforce    <= 1'b0;
              hret      <= 1'b0;
              hcen      <= 1'b0;
              pnow      <= 1'b0;
              wake_hold <= 1'b0;
            end else begin
              if (bg_upd) begin
                // the dither: one code a step
                wake_hold <= 1'b0;
                trim_bg   <= trim_step;
                walk      <= walk_next;
                if (bg_step) begin
                  has_dir <= 1'b1;
                  last_up <= bg_sup;
                end
                if (bg_in) nrev <= nrev_next;
                else begin
                  // left the anchor's reach: the code the step came from is the new anchor,
                  // and the count of reversals starts again
                  anchor <= trim_bg;
                  nrev   <= '0;
                end
              end
              if (tmr == 10'(LD_MAX - 1)) begin
                if (tries == 2'(CAL_TRIES - 1)) go_fail(F_TIMEOUT);
                else begin
                  tries <= tries + 1'b1;
                  go_band();
                end
              end
            end
          end

          S_LOCKED: begin
            // a lock held for LOCK_CLR cycles clears the count of recalibrations
            if (lk_tmr == 16'(LOCK_CLR - 1)) recal <= '0;
            else lk_tmr <= lk_tmr + 16'd1;
            if (bg_upd) begin
              pforce <= 1'b0;
              if (hd_lol) go_lol();
              else begin
                hold_h  <= hd_h;
                s_up    <= hd_sup;
                s_dn    <= hd_sdn;
                probing <= hd_probing;
                pcnt    <= hd_pcnt;
                walk    <= hd_walk;
                trim_bg <= hd_trim;
                hret    <= hd_ret;
                hret_up <= hd_ret_up;
                hcen    <= hd_cen;
                pnow    <= hd_pnow;
              end
            end
          end

          S_STANDBY:
          if (tmr == '0) tmr <= 10'd1;
          else if (!standby_s) begin
            if (calibrated) begin
              go_prep(P_WAKE, 1'b0);
              // after the hold, the trim is back on its held code before the pump starts
              if (was_locked) trim_bg <= hold_h;
            end else go_band();
          end

          S_FAIL:
          if (tmr == '0) tmr <= 10'd1;

          default: go_fail(F_STATE);
        endcase
      end
    end

  // ---- outputs to the analog blocks (flops)
  logic [3:0] band_n;
  logic [4:0] trim_n;
  logic [2:0] icp_n;
  logic [1:0] ratio_n;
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
      S_PRESET: begin
        // the ring parked while VCTRL settles on its preset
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
        // the ring parks first; pump_en and cap_iso (and the preset, free_run) change a
        // reference cycle later, with the ring parked
        ring_en_n = 1'b0;
        if (tmr == '0) begin
          pump_en_n   = pump_en;
          cap_iso_n   = cap_iso;
          free_run_n  = free_run;
          vc_preset_n = vc_preset;
        end else begin
          pump_en_n = 1'b0;
          cap_iso_n = 1'b1;
        end
      end
      S_FAIL: begin
        // parked: the ring first, then the pump off and VCTRL tied to its preset, a reference
        // cycle later
        ring_en_n = 1'b0;
        if (tmr == '0) begin
          pump_en_n   = pump_en;
          free_run_n  = free_run;
          vc_preset_n = vc_preset;
        end else begin
          pump_en_n   = 1'b0;
          free_run_n  = 1'b1;
          vc_preset_n = 1'b1;
        end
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
    band_n = band_ovr_c ? r_band_c
             : ((state == S_BAND || state == S_PRESET) ? band_try : band_cal);
    trim_n = (state == S_TRIM) ? (u_try ^ 5'b10000) : trim_bg;
    // standby holds the band and trim pins as they were (also from the band search's and the
    // calibration trim's trial codes)
    if (state == S_STANDBY) begin
      band_n = band;
      trim_n = trim;
    end
    // the ratio pins change only with the ring parked (ring_en low for a cycle: the enable
    // retimer has parked it at REF's fall), so the loop is open before N changes
    ratio_n = (!ring_en && !ring_en_n) ? ratio_c : ratio;
    icp_n  = icp_ovr_c ? r_icp_c
             : ((band_n == 4'd0 && state != S_RESET && state != S_BAND && state != S_PRESET)
                ? icp_fast : icp_tab);
  end

  always_ff @(posedge clk_ref or negedge rst_i_n)
    if (!rst_i_n) begin
      band      <= 4'd0;
      trim      <= 5'd0;
      icp       <= ICP_TABLE[8:6];
      ratio     <= 2'b10;
      ring_en   <= 1'b0;
      pump_en   <= 1'b0;
      cap_iso   <= 1'b0;
      free_run  <= 1'b1;
      vc_preset <= 1'b1;
    end else begin
      band      <= band_n;
      trim      <= trim_n;
      icp       <= icp_n;
      ratio     <= ratio_n;
      ring_en   <= ring_en_n;
      pump_en   <= pump_en_n;
      cap_iso   <= cap_iso_n;
      free_run  <= free_run_n;
      vc_preset <= vc_preset_n;
    end

  // lock and clk_en fall at once, with no clk_ref, when the watchdog finds the reference lost
  assign lock     = lock_q && !ref_lost;
  assign lol      = lol_q;
  assign cal_fail = cal_fail_q;
  assign clk_en   = clk_en_q && !ref_lost;

  // ---- register read (combinational)
  always_comb begin
    case (reg_addr)
      A_CTRL:       reg_rdata = {4'd0, icp_ovr, trim_ovr, band_ovr, 1'b0};
      A_BAND:       reg_rdata = {4'd0, r_band};
      A_RATIO:      reg_rdata = {6'd0, r_ratio};
      A_ICP:        reg_rdata = {5'd0, r_icp};
      A_TRIM:       reg_rdata = {3'd0, r_trim};
      A_STATUS:     reg_rdata = {state, calibrated, cal_fail_q, lol_q, lock};
      A_BAND_FOUND: reg_rdata = {4'd0, band_cal};
      A_TRIM_FOUND: reg_rdata = {3'd0, trim_cal};
      A_COUNT:      reg_rdata = count_found;
      A_TRIM_NOW:   reg_rdata = {3'd0, trim};
      A_LOL_COUNT:  reg_rdata = lol_cnt;
      A_FAIL_CAUSE: reg_rdata = {5'd0, fail_cause};
      A_EVENTS:     reg_rdata = {7'd0, ref_lost_st || ref_lost};
      default:      reg_rdata = 8'd0;
    endcase
  end
endmodule
