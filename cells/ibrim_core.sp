* ibrim_core: the analog top of ibrim, the recirculating multiplying DLL. Not a leaf cell: it only
* connects the nine leaf cells and is .included by the decks that need it (the leaf cells come
* from the sign-off tool's cell list, or from .include lines in development decks).
*
* Topology (net by net, as the block list gives it):
*   REF   -> ring (the mux's clean edge)
*   ring.OUT -> selcnt.CLK, prescaler.IN, outbuf.IN;  ring.FB -> selcnt.FB
*   ring.OWN, ring.REFM (the replicas of the mux's two paths) -> selcnt.OWN, selcnt.REFM
*   selcnt.SEL -> ring.SEL;  selcnt.DIV -> pfd.DIV, sampler.DIV;  selcnt.REFD -> pfd.REF, sampler.REF
*     (the PFD and the sampler take the reference edge as it meets the ring's own at the mux,
*     through the same replica gate and NOR as DIV, not REF at its pin)
*   pfd.UP/UPB/DN/DNB -> pump;  bias.IBIAS -> pump.IBIAS;  pump.OUT (CP) -> lpf.CP;  lpf.VCTRL -> ring
*   CLKOUT = outbuf.OUT, DIV32 = prescaler.OUT, EARLY = sampler.EARLY
*   CKEN -> outbuf.CKEN;  EN -> selcnt.ENI, REF -> selcnt.REF, RSTN -> selcnt.RSTN;
*     selcnt.ENR (enr) -> the EN of ring, selcnt, prescaler, PFD and outbuf
* EN (the logic's ring_en) gates ring, counter, prescaler, PFD and output buffer through the select
* counter's enable retimer: enr is EN sampled at REF's falling edge and delayed 1.5 to 3.4 ns, so
* that every block sees its enable change inside REF's low half, where the parked ring waits for
* the next REF rising edge (the logic's ring_en changes a flop's clock-to-Q after REF's rise,
* where the ring would start at EN itself; The pump settled before it drives, section 2); PEN (pump_en) gates the pump;
* ISO isolates the loop capacitor (standby). FREE (free_run) holds the counter's window shut so the
* ring runs free, and PRE (vc_preset) ties CP, and VCTRL through the isolation switch, to the
* lpf's preset: the band search runs with FREE and PRE high and PEN low. CKEN (the logic's clk_en,
* high only while locked) enables CLKOUT: the output buffer passes whole pulses of the ring's OUT
* from the second or third ring cycle after CKEN rises, and holds CLKOUT low while CKEN is low
* (CKEN retimed by two flops on OUT's falling edge inside the buffer; EN acts through those flops
* only: once it has been low for the buffer's load delay, 3.7 to 7.9 ns, with the ring parked, it
* loads CKEN into them). FREE, PRE, PEN and CKEN are pins added to the block list's
* ibrim_core, for the logic's controls.
* RSTN (added, the last pin; active low) is the chip's reset, the same net as the logic's rst_n:
* low, it clears the enable retimer at once (enr low whatever REF and EN do), so a reset parks
* ring, counter, prescaler, PFD and output buffer without waiting for a REF edge, and the
* retimer's state at power-up is the cleared one; after its release enr follows EN again from the
* next REF fall on.
* The inter-block nets carry wire load estimates of a few fF (the blocks are not drawn yet).
*
* .PININFO VDD:B VSS:B REF:I CLKOUT:O DIV32:O EARLY:O B3:I B2:I B1:I B0:I N1:I N0:I I2:I I1:I I0:I
* .PININFO T4:I T3:I T2:I T1:I T0:I EN:I ISO:I FREE:I PRE:I PEN:I CKEN:I RSTN:I
.subckt ibrim_core VDD VSS REF CLKOUT DIV32 EARLY B3 B2 B1 B0 N1 N0 I2 I1 I0 T4 T3 T2 T1 T0 EN ISO
+ FREE PRE PEN CKEN RSTN
xbias VDD VSS ibias ibrim_bias
xring VDD VSS vctrl REF sel enr B3 B2 B1 B0 out fb own refm ibrim_ring
xselcnt VDD VSS out fb N1 N0 enr sel div own refm refd FREE REF EN enr RSTN ibrim_selcnt
xpresc VDD VSS out enr DIV32 ibrim_prescaler
xpfd VDD VSS refd div enr up upb dn dnb ibrim_pfd
xpump VDD VSS up upb dn dnb ibias I2 I1 I0 T4 T3 T2 T1 T0 PEN cp ibrim_pump
xlpf VDD VSS cp vctrl ISO PRE ibrim_lpf
xsamp VDD VSS refd div EARLY ibrim_sampler
xobuf VDD VSS out CLKOUT CKEN enr ibrim_outbuf
* wire load estimate (removed once the blocks are drawn)
Cw_out out VSS 4f
Cw_fb fb VSS 2f
Cw_sel sel VSS 3f
Cw_div div VSS 4f
Cw_refd refd VSS 4f
Cw_own own VSS 2f
Cw_refm refm VSS 2f
Cw_up up VSS 2f
Cw_upb upb VSS 2f
Cw_dn dn VSS 2f
Cw_dnb dnb VSS 2f
Cw_cp cp VSS 5f
Cw_vctrl vctrl VSS 5f
Cw_enr enr VSS 5f
Cw_ibias ibias VSS 5f
.ends ibrim_core
