* ibrim behavioural blocks: a development view of the analog cells, for closing the loop before
* the transistor cells existed and for swapping those in one at a time (benches/dev/swap.py).
* No row of the specification reads this view; the loop that is signed off is benches/loop.sp,
* all transistors.
*
* Each subcircuit has the ports of its transistor cell (power first) and the suffix _bh. Every
* delay is set: an analog stage is a B-source driver into 1 fF that slews at a set current
* g*0.1 V (tanh-limited, like a CMOS stage; 50 % delay about 0.6 V*1 fF/(g*0.1 V)), a digital part is an XSPICE gate or flop with its rise, fall and clock delays given.
* A node is read as logic high above vdd/2 with a tanh of 40 mV width. VSS is taken as ground.

* --- stages: out slews towards vdd*(1 - logic function of the inputs)
.subckt ibrim_bh_inv VDD VSS A Y g=200u
Bn VSS Y I = {g}*0.1*tanh(({vdd}*(1 - 0.5*(1+tanh((v(A)-{vdd/2})/0.04))) - v(Y))/0.1)
C1 Y VSS 1f
.ends
.subckt ibrim_bh_nand2 VDD VSS A B Y g=200u
Bn VSS Y I = {g}*0.1*tanh(({vdd}*(1 - 0.5*(1+tanh((v(A)-{vdd/2})/0.04))*0.5*(1+tanh((v(B)-{vdd/2})/0.04))) - v(Y))/0.1)
C1 Y VSS 1f
.ends
.subckt ibrim_bh_nand3 VDD VSS A B C Y g=200u
Bn VSS Y I = {g}*0.1*tanh(({vdd}*(1 - 0.5*(1+tanh((v(A)-{vdd/2})/0.04))*0.5*(1+tanh((v(B)-{vdd/2})/0.04))*0.5*(1+tanh((v(C)-{vdd/2})/0.04))) - v(Y))/0.1)
C1 Y VSS 1f
.ends
* starved inverter: an internal node that slews at g0*0.1 V*(1 + kv*(VCTRL - 0.6)) (kept above a
* tenth), then a fixed stage that drives the output, so the output edge is fast and the internal
* node swings rail to rail within a half period (no memory from cycle to cycle)
.subckt ibrim_bh_sinv VDD VSS A VCTRL Y g0=35u kv=2
Bn VSS s I = {g0}*max(0.1, 1 + {kv}*(v(VCTRL)-0.6))*0.1*tanh(({vdd}*(1 - 0.5*(1+tanh((v(A)-{vdd/2})/0.04))) - v(s))/0.1)
C1 s VSS 1f
xo VDD VSS s yb ibrim_bh_inv
xo2 VDD VSS yb Y ibrim_bh_inv
.ends

* --- ring: the transistor cell's topology with behavioural stages (about 30 ps a fixed stage,
*     about 200 ps a starved stage at VCTRL = 0.6 V, so about 1 GHz; the band code is ignored)
.subckt ibrim_ring_bh VDD VSS VCTRL REF SEL EN B3 B2 B1 B0 OUT FB OWN REFM
xselb VDD VSS SEL selb ibrim_bh_inv
xn1 VDD VSS fbi selb EN n1 ibrim_bh_nand3
xn2 VDD VSS REF SEL n2 ibrim_bh_nand2
* replicas of the two mux paths, always open (OWN: the ring's own edge, REFM: the reference's)
xn1r VDD VSS fbi VDD EN OWN ibrim_bh_nand3
xn2r VDD VSS REF VDD REFM ibrim_bh_nand2
xm VDD VSS n1 n2 m ibrim_bh_nand2
xi1 VDD VSS m VCTRL x1 ibrim_bh_sinv g0=35u
xi2 VDD VSS x1 VCTRL x2 ibrim_bh_sinv g0=35u
xi0 VDD VSS x2 fbi ibrim_bh_inv
xb1 VDD VSS x2 x2b ibrim_bh_inv
Rfb x2 FB 1
xb2 VDD VSS x2b OUT ibrim_bh_inv
.ends

* --- shared digital models
.model ibrim_bh_adc adc_bridge(in_low={0.5*vdd-0.001} in_high={0.5*vdd+0.001} rise_delay=1e-12 fall_delay=1e-12)
.model ibrim_bh_dac dac_bridge(out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12)
.model ibrim_bh_dff d_dff(clk_delay=40e-12 set_delay=30e-12 reset_delay=30e-12 rise_delay=10e-12 fall_delay=10e-12)
.model ibrim_bh_and d_and(rise_delay=30e-12 fall_delay=30e-12)
.model ibrim_bh_buf d_buffer(rise_delay=30e-12 fall_delay=30e-12)
.model ibrim_bh_dinv d_inverter(rise_delay=10e-12 fall_delay=10e-12)
.model ibrim_bh_rdel d_buffer(rise_delay=100e-12 fall_delay=30e-12)

* --- select counter: 5-flop Johnson counter (mod 10 for N1 N0 = 10; the N code is not decoded in
*     this view), counting CLK's falling edges. While EN is low, or until the first FB rising edge
*     after EN rises (ensync), SEL is held high, so the ring follows REF and starts from a REF edge;
*     the counter is held reset until then. SELpre = q4 & !q3 (the state after 9 counts), SEL =
*     SELpre & FB delayed 100 ps: it rises 100 ps after FB rises and falls 100 ps after FB falls
*     (the ring's own edge), so it ends before the ring's next edge wants to leave the mux.
*     DIV = !OWN & SEL (delayed) & ensync and REFD = !REFM: the same NOR in the transistor cell on
*     the ring's replicas of its two mux paths, so DIV and REFD meet where the edges meet at the mux.
*     FREE (free run) is not modelled in this view: the port is there, unconnected inside.
.subckt ibrim_selcnt_bh VDD VSS CLK FB N1 N0 EN SEL DIV OWN REFM REFD FREE
Aad [CLK FB EN OWN REFM] [c f e ow rm] ibrim_bh_adc
Ainv e eb ibrim_bh_dinv
Acb c cb ibrim_bh_dinv
Aens e f nul eb ens ensb ibrim_bh_dff
Aq0 q4b cb nul ensb q0 q0b ibrim_bh_dff
Aq1 q0 cb nul ensb q1 q1b ibrim_bh_dff
Aq2 q1 cb nul ensb q2 q2b ibrim_bh_dff
Aq3 q2 cb nul ensb q3 q3b ibrim_bh_dff
Aq4 q3 cb nul ensb q4 q4b ibrim_bh_dff
Asp [q4 q3b] selpre ibrim_bh_and
Afd f fd fbdel
.model fbdel d_buffer(rise_delay=100e-12 fall_delay=100e-12)
Asel [selpre fd] dselr ibrim_bh_and
Aselo [dselr ensb] dsel or2
.model or2 d_or(rise_delay=10e-12 fall_delay=10e-12)
Afi ow ow_n ibrim_bh_dinv0
Ari rm rm_n ibrim_bh_dinv0
.model ibrim_bh_dinv0 d_inverter(rise_delay=1e-12 fall_delay=1e-12)
Asd dselr dselrd seldel
.model seldel d_buffer(rise_delay=80e-12 fall_delay=80e-12)
Adiv [ow_n dselrd ens] ddiv divand
Aref rm_n drefd refbuf
.model divand d_and(rise_delay=20e-12 fall_delay=20e-12)
.model refbuf d_buffer(rise_delay=20e-12 fall_delay=20e-12)
Ada [dsel ddiv drefd] [SEL DIV REFD] ibrim_bh_dac
.ends

* --- prescaler: five divide-by-2 flops
.subckt ibrim_prescaler_bh VDD VSS IN EN OUT
Aad [IN EN] [c e] ibrim_bh_adc
Ainv e eb ibrim_bh_dinv
Ad1 d1b c nul eb d1 d1b ibrim_bh_dff
Ad2 d2b d1b nul eb d2 d2b ibrim_bh_dff
Ad3 d3b d2b nul eb d3 d3b ibrim_bh_dff
Ad4 d4b d3b nul eb d4 d4b ibrim_bh_dff
Ad5 d5b d4b nul eb d5 d5b ibrim_bh_dff
Ada [d5] [OUT] ibrim_bh_dac
.ends

* --- tri-state PFD: REF sets UP, DIV sets DN, both set -> reset after 100 ps (rise of rdel).
*     EN is retimed by REF (ena), so the REF edge that starts the ring only arms the PFD.
.subckt ibrim_pfd_bh VDD VSS REF DIV EN UP UPB DN DNB
Aad [REF DIV EN VDD] [r d e one] ibrim_bh_adc
Ainv e eb ibrim_bh_dinv
Aena e r nul eb ena enab ibrim_bh_dff
Aboth [dup ddn] both ibrim_bh_and
Ardel both bothd ibrim_bh_rdel
Aor [bothd enab] rst or1
.model or1 d_or(rise_delay=10e-12 fall_delay=10e-12)
Au one r nul rst dup dupb ibrim_bh_dff
Ad one d nul rst ddn ddnb ibrim_bh_dff
Ada [dup dupb ddn ddnb] [UP UPB DN DNB] ibrim_bh_dac
.ends

* --- charge pump: Icp = 20 uA x (1 + I) into OUT while UP, out of OUT while DN; the trim adds
*     (T value) x 1 % of Icp to UP; EN gates it; IBIAS is loaded by 30 kohm
.subckt ibrim_pump_bh VDD VSS UP UPB DN DNB IBIAS I2 I1 I0 T4 T3 T2 T1 T0 EN OUT
Rb IBIAS VSS 30k
Bp VSS OUT I = 20u*(1 + 4*(v(I2)>{vdd/2}) + 2*(v(I1)>{vdd/2}) + (v(I0)>{vdd/2}))*(v(EN)>{vdd/2})
+ *( 0.5*(1+tanh((v(UP)-{vdd/2})/0.04))*(1 + 0.01*(8*(v(T3)>{vdd/2})+4*(v(T2)>{vdd/2})+2*(v(T1)>{vdd/2})+(v(T0)>{vdd/2})))
+  - 0.5*(1+tanh((v(DN)-{vdd/2})/0.04))*(1 + 0.16*(v(T4)>{vdd/2})) )
.ends

* --- loop capacitor with an ideal-free view of the switch: a 300 ohm resistor (ISO and the
*     preset PRE ignored)
.subckt ibrim_lpf_bh VDD VSS CP VCTRL ISO PRE Cval=3p
Rs CP VCTRL 300
C1 VCTRL VSS {Cval}
.ends

* --- sampler: flop clocked by DIV sampling REF, EARLY = not(sampled REF)
.subckt ibrim_sampler_bh VDD VSS REF DIV EARLY
Aad [REF DIV] [r d] ibrim_bh_adc
As r d nul nul q qb ibrim_bh_dff
Ada [qb] [EARLY] ibrim_bh_dac
.ends

* --- bias: 20 uA out of IBIAS
.subckt ibrim_bias_bh VDD VSS IBIAS
Ib VDD IBIAS 20u
.ends

* --- output buffer: four stages into the 200 fF (CKEN and EN, the enable, are not modelled: the
* view always passes IN)
.subckt ibrim_outbuf_bh VDD VSS IN OUT CKEN EN
x1 VDD VSS IN a ibrim_bh_inv
x2 VDD VSS a OUT ibrim_bh_inv g=34m
.ends
