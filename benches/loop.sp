* ibrim loop bench: the closed recirculating MDLL, all transistors, at 1.0 GHz (N = 10)
*
* Every block is its transistor cell, through ibrim_core. REF is a 100 MHz clock with 50 ps edges
* through a 50 ohm source resistance. The code pins are static levels: band B (the one the
* logic's band search finds at each corner, below), ratio N1 N0 = 10 (N = 10), pump current
* I = 010 (Icp = 60 uA) at tt and ff and I = 101 (120 uA) at ss, where the loop runs on band 0000
* (the logic's ICP_TABLE and ICP_BAND0), trim T at the code that the calibration leaves (the pfd
* bench's trim search without mismatch at this bench's band and settled VCTRL, on the drawn
* ring's extraction, `signoff sim signoff/ibrim.toml pfd --corner C --samples 0`, 22 Dec): tt -3,
* ss -2, ff -2 with the PFD's self-timed set pulse, the zero at T = 0 at +14.5, +16.0 and +9.6
* ps; with its earlier set pulse (21 Dec) tt -4, ss -2, ff -2 with the pump's ratio loop reading
* vrep (docs/notes/pump-prep.md), the zero at T = 0 at +15.3, +17.3 and +12.6 ps; with the ratio loop reading OUT tt -2, ss -2, ff -1 (the
* sampler's wider race devices, docs/notes/sampler-offset.md, the PFD's set/reset latches and the
* pump's offset-binary UP trim), the zero at +12.9, +16.0 and +10.6 ps; with the sampler's earlier
* sizes tt -2, ss -1, ff -3, the zero at
* +14.8, +15.7 and +9.7 ps (docs/notes/pfd-flop.md, docs/notes/pump-trim.md); with the six-NAND
* flops and the pump's first cut -4, +2 and -11, the zero at +21.0, -13.0 and +30.7 ps),
* ISO, FREE and PRE low. PEN (pump_en) is high from the operating point on, the pump's ratio loop
* settled there, as the logic's PUMP_PREP leaves it (pump_en high for 24 reference cycles with the
* ring and PFD held before ring_en rises; the pump_start bench, benches/pump_start.sp, reads that
* prep moving VCTRL by under 0.3 mV and the ratio loop's node within 0.005 mV of its end at every
* corner and code). EN (ring_en: through the select counter's enable retimer, the enable of the
* ring, the counter, the prescaler, the PFD and the output buffer) comes as the logic's ring_en
* flop puts it: REF's first rising edge (0.5 ns) clocks it, and EN rises a clock-to-Q after that
* edge's mid-rail crossing (tcq_r, the kit's sg13g2_dfrbp_1 Liberty: 0.287 / 0.429 / 0.195 ns at
* tt / ss / ff), with 50 ps edges through 50 ohm like REF. The retimer passes it after REF's fall
* (1.5 to 3.4 ns after, over the corners), so the parked ring starts from the second REF edge
* (10.5 ns), the launch (The pump settled before it drives, section 2).
* VCTRL starts preset off its lock value, so that the first realignment error is 100 ps or
* more; the run lasts 40 reference cycles from the launch, with a time step of 10 ps at
* most (100 steps an output cycle) and trtol = 1 (docs/notes/time-step.md: at lock its figures
* lie within 0.6 ps of a 5 ps run at every corner, for 0.6 of the CPU). CLKOUT drives 200 fF, DIV32 and EARLY 10 fF each (a logic
* input and its wire).
* The operating point is solved with EN low (ring parked, bias started) and VCTRL held at its
* preset by .ic; the transient then starts from it.
* The waveforms go to loop.txt in the run folder; benches/loop_post.py prints lock_error_ps,
* lock_spread_ps, spur_dbc and power_mw from them.
.include cells/ibrim_core.sp
* Presets by corner (the deck tells the corners by their supply): the band that the logic's search
* finds at ibrim_lpf's VCTRL preset (the model bench's band search, ring alone; capture bench runs
* `signoff sim signoff/ibrim.toml capture --corner C` on the drawn ring's extraction): tt band
* 0010, ss band 0000, ff band 0110; VCTRL 45 to 46 mV above that band's ring-alone lock point (tt
* 0.587, ss 0.746, ff 0.583 V: preset tt 0.633, ss 0.79, ff 0.628 V), so that the reference edge
* comes late at the start: the ring's window waits for a late reference edge, while the early
* side of the capture reaches only -135 to -190 ps (docs/notes/realignment-window.md).
.param ss_c={vdd < 1.17 ? 1 : 0} ff_c={vdd > 1.23 ? 1 : 0}
.param tstop=411n vctrl0={0.633 + 0.157*ss_c - 0.005*ff_c} vi2={ss_c} vi1={1 - ss_c} vi0={ss_c}
.param vb3=0 vb2={ff_c} vb1={1 - ss_c} vb0=0
.param vt4=1 vt3=1 vt2=1 vt1={ss_c + ff_c} vt0={1 - ss_c - ff_c}
Vdd vdd 0 {vdd}
Vref ref_src 0 pulse(0 {vdd} 0.5n 50p 50p 4.95n 10n)
Rref ref_src ref 50
VB3 b3 0 {vb3*vdd}
VB2 b2 0 {vb2*vdd}
VB1 b1 0 {vb1*vdd}
VB0 b0 0 {vb0*vdd}
VN1 n1 0 {vdd}
VN0 n0 0 0
VI2 i2 0 {vi2*vdd}
VI1 i1 0 {vi1*vdd}
VI0 i0 0 {vi0*vdd}
VT4 t4 0 {vt4*vdd}
VT3 t3 0 {vt3*vdd}
VT2 t2 0 {vt2*vdd}
VT1 t1 0 {vt1*vdd}
VT0 t0 0 {vt0*vdd}
* the logic's ring_en: its mid-rail crossing tcq_r after REF's first one (0.525 ns)
.param tcq_r={0.287n + 0.142n*ss_c - 0.092n*ff_c}
VEN en_src 0 pulse(0 {vdd} {0.5n + tcq_r} 50p 50p 1 2)
Ren en_src en 50
VISO iso 0 0
* the chip's reset (ibrim_core's RSTN, the logic's rst_n): low at the operating point, high from
* 0.15 ns on, through 50 ohm
VRSTN rstn_src 0 pwl(0 0 0.1n 0 0.15n {vdd})
Rrstn rstn_src rstn 50
xcore vdd 0 ref clkout div32 early b3 b2 b1 b0 n1 n0 i2 i1 i0 t4 t3 t2 t1 t0 en iso 0 0 pen cken
+ rstn ibrim_core
VPEN pen 0 {vdd}
* CKEN (clk_en) high from the operating point: the bench runs the loop as the logic runs it once
* locked, with CLKOUT enabled. With EN low at the operating point the output buffer's flops hold
* CKEN's high, so CLKOUT follows the ring from its first cycle after the parked start, as the
* REF-to-CLKOUT latency and every reference cycle's displacement here are read.
VCKEN cken 0 {vdd}
Cload clkout 0 200f
Cdiv32 div32 0 10f
Cearly early 0 10f
.ic v(xcore.vctrl)={vctrl0} v(xcore.cp)={vctrl0}
* Convergence of the operating point: the parked ring's and the counter's dynamic (TSPC) nodes
* have no DC path with EN low, and the .ic solve failed at some presets (ff at 0.69 and 0.71 V,
* not at 0.70 V); 1e12 ohm from every node to ground (rshunt, ~1 pA at the supply) lets it
* converge at every preset tried. KLU as the matrix solver: about 15 % less time than the default
* on a 40 ns cut of this deck (tt); the deck has no noise analysis.
.options rshunt=1e12 klu trtol=1
.tran 1p {tstop} 0 10p
.control
run
wrdata loop.txt v(ref) v(xcore.refd) v(xcore.div) v(clkout) v(xcore.vctrl) i(vdd)
.endc
.end
