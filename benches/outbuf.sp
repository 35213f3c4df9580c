* ibrim outbuf bench: ibrim_outbuf at 1 GHz into 200 fF; delay, rise and fall, duty, supply power;
* its enable: CKEN stepped across the IN period at 1 GHz and 1.4 GHz, EN's fall and rise swept
* across the period with CKEN high, CKEN and EN falling together (a reset) across the period, EN
* low with IN parked
*
* Set-up: IN comes from an ideal square wave (40 ps edges) through 100 ohm and two inverters sized
* as the ring's output buffer (n0.5u/p1u, n1u/p2u), with 8 fF more on IN for the select counter's
* and the prescaler's inputs that share the ring's OUT in ibrim_core. OUT drives 200 fF (the clock
* spine). One transient of 136 ns, time step at most 2 ps (500 a 1 GHz cycle, trap), holds nine
* copies of the buffer, each with its own driver (the 1 GHz copies share the ideal square wave,
* not its resistor and inverters), 8 fF and 200 fF:
* - Xdut (1 GHz, its own supply source Vddo): CKEN high throughout, EN low at the operating point
*   (the load puts CKEN into the flops: a defined state) and high from 0.1 ns, before IN's first
*   edge; cycles 5 to 7 are read (crossings at VDD / 2, 10-90 %).
* - Xg1 (1 GHz) and Xg14 (1.4 GHz, the fastest free-running ring, at ff; a 357 ps half period):
*   EN as Xdut's; CKEN (50 ps edges) starts low and is a square wave of period 16 1/8 IN periods,
*   high for 8 1/16 of them, from IN period 4 on: its rising edges walk across the IN period in
*   steps of 1/8, its falling edges on the phases half a step between them (8 and 8 at 1 GHz, 12
*   and 11 at 1.4 GHz counted: the post counts no edge within six IN periods of the run's end).
* - Xea and Xeb (1 GHz, CKEN high throughout): EN as Xdut's up to 5 ns, then low for 10 1/16 ns
*   and high for 6 1/16 ns, eight times (period 16 1/8 ns): EN's falls walk across the IN period
*   in steps of 1/8, Xeb's 1/16 after Xea's, so the two copies put EN's fall at 16 phases and its
*   rise at 16 (each rise 1/16 after its fall's phase). EN is low longer than the load's delay at
*   every corner (the cell's header), so the load acts in each low spell, with IN still running;
*   the first high spell (4.9 ns) is shorter than the delay chain's own rise would be if it were
*   slow both ways (the delay must restart at every fall of EN).
* - Xra and Xrb (1 GHz): EN as Xea's and Xeb's; CKEN rises at 1 ns, falls with EN (the same
*   instant: the logic's reset drops clk_en and ring_en at once) and rises 1 ns after EN rises:
*   CKEN and EN falling together at 16 phases.
* - Xph and Xpl: EN low throughout, IN parked high (Xph, CKEN low throughout) and low (Xpl, CKEN
*   toggling as Xg1's).
* Figures: delay_rise_ps (IN rising to OUT rising), delay_fall_ps, delay_ps (their mean), rise_ps,
* fall_ps (10-90 % at OUT), duty_pct (OUT high time / period), power_mw (mean supply power of the
* buffer over cycles 5 to 7, vdd x current), from Xdut in the deck's measures; the enable's figures
* from the waveforms in gate.txt by benches/outbuf_post.py (its docstring defines a runt and
* every figure): for Xg1 (gate1g_), Xg14 (gate1g4_), Xea with Xeb (en1g_) and Xra with Xrb
* (rst1g_) runt_count, partial_peak_mv, min_pulse_pct, min_high_ps, min_low_ps, and for each
* sweep its own figures (the cycles from an enable edge to OUT's first and last pulse, the gate
* node's settling, pulses lost); runt_count, min_pulse_pct and partial_peak_mv over all of them;
* gate_off_high_mv and gate_off_low_mv (the highest OUT of Xph and Xpl over the run).
* Every measure is checked (it must find its event); a failed check prints ERROR, no figure, and
* quits with exit code 1; the post script exits non-zero, with no figure, on a waveform that it
* can't read. Table lines start with '*'.
.include cells/ibrim_outbuf.sp

.param per14={1/1.4e9}
Vdd vdd 0 {vdd}
Vddo vddo 0 {vdd}
Vin in_s 0 pulse(0 {vdd} 0.2n 40p 40p 460p 1n)
Rin in_s in_r 100
Xi1 vdd 0 in_r in_m ibrim_outbufb_inv1
Xi2 vdd 0 in_m in ibrim_outbufb_inv2
Cin_other in 0 8f
Ven en 0 pwl(0 0 0.1n 0 0.15n {vdd})
Vcken_hi cken_hi 0 {vdd}
Xdut vddo 0 in out cken_hi en ibrim_outbuf
Cload out 0 200f
* the enable at 1 GHz
Vin1 in1_s 0 pulse(0 {vdd} 0.2n 40p 40p 460p 1n)
Rin1 in1_s in1_r 100
Xi1g vdd 0 in1_r in1_m ibrim_outbufb_inv1
Xi2g vdd 0 in1_m in1 ibrim_outbufb_inv2
Cin1_other in1 0 8f
Vck1 ck1 0 pulse(0 {vdd} 4n 50p 50p {8.0625n - 50p} 16.125n)
Xg1 vdd 0 in1 out1 ck1 en ibrim_outbuf
Cload1 out1 0 200f
* the enable at 1.4 GHz
Vin14 in14_s 0 pulse(0 {vdd} 0.2n 40p 40p {per14/2 - 40p} {per14})
Rin14 in14_s in14_r 100
Xi114 vdd 0 in14_r in14_m ibrim_outbufb_inv1
Xi214 vdd 0 in14_m in14 ibrim_outbufb_inv2
Cin14_other in14 0 8f
Vck14 ck14 0 pulse(0 {vdd} {4*per14} 50p 50p {8.0625*per14 - 50p} {16.125*per14})
Xg14 vdd 0 in14 out14 ck14 en ibrim_outbuf
Cload14 out14 0 200f
* EN's fall and rise swept across the period (CKEN high), and CKEN falling with EN (a reset)
Vena ena 0 pwl(0n 0 0.1n 0 0.15n {vdd} 5n {vdd} 5.05n 0 15.0625n 0 15.1125n {vdd} 21.125n {vdd}
+ 21.175n 0 31.1875n 0 31.2375n {vdd} 37.25n {vdd} 37.3n 0 47.3125n 0 47.3625n {vdd} 53.375n {vdd}
+ 53.425n 0 63.4375n 0 63.4875n {vdd} 69.5n {vdd} 69.55n 0 79.5625n 0 79.6125n {vdd} 85.625n {vdd}
+ 85.675n 0 95.6875n 0 95.7375n {vdd} 101.75n {vdd} 101.8n 0 111.8125n 0 111.8625n {vdd} 117.875n
+ {vdd} 117.925n 0 127.9375n 0 127.9875n {vdd})
Venb enb 0 pwl(0n 0 0.1n 0 0.15n {vdd} 5.0625n {vdd} 5.1125n 0 15.125n 0 15.175n {vdd} 21.1875n
+ {vdd} 21.2375n 0 31.25n 0 31.3n {vdd} 37.3125n {vdd} 37.3625n 0 47.375n 0 47.425n {vdd} 53.4375n
+ {vdd} 53.4875n 0 63.5n 0 63.55n {vdd} 69.5625n {vdd} 69.6125n 0 79.625n 0 79.675n {vdd} 85.6875n
+ {vdd} 85.7375n 0 95.75n 0 95.8n {vdd} 101.8125n {vdd} 101.8625n 0 111.875n 0 111.925n {vdd}
+ 117.9375n {vdd} 117.9875n 0 128n 0 128.05n {vdd})
Vckra ckra 0 pwl(0n 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0 16.0625n 0 16.1125n {vdd} 21.125n {vdd}
+ 21.175n 0 32.1875n 0 32.2375n {vdd} 37.25n {vdd} 37.3n 0 48.3125n 0 48.3625n {vdd} 53.375n {vdd}
+ 53.425n 0 64.4375n 0 64.4875n {vdd} 69.5n {vdd} 69.55n 0 80.5625n 0 80.6125n {vdd} 85.625n {vdd}
+ 85.675n 0 96.6875n 0 96.7375n {vdd} 101.75n {vdd} 101.8n 0 112.8125n 0 112.8625n {vdd} 117.875n
+ {vdd} 117.925n 0 128.9375n 0 128.9875n {vdd})
Vckrb ckrb 0 pwl(0n 0 1n 0 1.05n {vdd} 5.0625n {vdd} 5.1125n 0 16.125n 0 16.175n {vdd} 21.1875n
+ {vdd} 21.2375n 0 32.25n 0 32.3n {vdd} 37.3125n {vdd} 37.3625n 0 48.375n 0 48.425n {vdd} 53.4375n
+ {vdd} 53.4875n 0 64.5n 0 64.55n {vdd} 69.5625n {vdd} 69.6125n 0 80.625n 0 80.675n {vdd} 85.6875n
+ {vdd} 85.7375n 0 96.75n 0 96.8n {vdd} 101.8125n {vdd} 101.8625n 0 112.875n 0 112.925n {vdd}
+ 117.9375n {vdd} 117.9875n 0 129n 0 129.05n {vdd})
Rinea in1_s inea_r 100
Xi1ea vdd 0 inea_r inea_m ibrim_outbufb_inv1
Xi2ea vdd 0 inea_m inea ibrim_outbufb_inv2
Cinea_other inea 0 8f
Xea vdd 0 inea outea cken_hi ena ibrim_outbuf
Cloadea outea 0 200f
Rineb in1_s ineb_r 100
Xi1eb vdd 0 ineb_r ineb_m ibrim_outbufb_inv1
Xi2eb vdd 0 ineb_m ineb ibrim_outbufb_inv2
Cineb_other ineb 0 8f
Xeb vdd 0 ineb outeb cken_hi enb ibrim_outbuf
Cloadeb outeb 0 200f
Rinra in1_s inra_r 100
Xi1ra vdd 0 inra_r inra_m ibrim_outbufb_inv1
Xi2ra vdd 0 inra_m inra ibrim_outbufb_inv2
Cinra_other inra 0 8f
Xra vdd 0 inra outra ckra ena ibrim_outbuf
Cloadra outra 0 200f
Rinrb in1_s inrb_r 100
Xi1rb vdd 0 inrb_r inrb_m ibrim_outbufb_inv1
Xi2rb vdd 0 inrb_m inrb ibrim_outbufb_inv2
Cinrb_other inrb 0 8f
Xrb vdd 0 inrb outrb ckrb enb ibrim_outbuf
Cloadrb outrb 0 200f
* EN low, IN parked high (CKEN low) and low (CKEN toggling)
Vpark_h ph_s 0 {vdd}
Rph ph_s ph_r 100
Xi1ph vdd 0 ph_r ph_m ibrim_outbufb_inv1
Xi2ph vdd 0 ph_m inph ibrim_outbufb_inv2
Cinph_other inph 0 8f
Xph vdd 0 inph outph 0 0 ibrim_outbuf
Cloadph outph 0 200f
Vpark_l pl_s 0 0
Rpl pl_s pl_r 100
Xi1pl vdd 0 pl_r pl_m ibrim_outbufb_inv1
Xi2pl vdd 0 pl_m inpl ibrim_outbufb_inv2
Cinpl_other inpl 0 8f
Xpl vdd 0 inpl outpl ck1 0 ibrim_outbuf
Cloadpl outpl 0 200f

.subckt ibrim_outbufb_inv1 VDD VSS A Y
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends ibrim_outbufb_inv1
.subckt ibrim_outbufb_inv2 VDD VSS A Y
XMN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends ibrim_outbufb_inv2

.options method=trap
.save v(in) v(out) i(vddo) v(in1) v(out1) v(ck1) v(xg1.gb) v(in14) v(out14) v(ck14) v(xg14.gb)
+ v(inph) v(outph) v(inpl) v(outpl) v(inea) v(outea) v(ena) v(ineb) v(outeb) v(enb)
+ v(inra) v(outra) v(ckra) v(inrb) v(outrb) v(ckrb)

.control
let vddv = @vdd[dc]
let vth = vddv / 2
let v10 = 0.1 * vddv
let v90 = 0.9 * vddv
* scalars read from the analysis are made here first, so that they outlive its plot
let tir = -1
let tif = -1
let tor = -1
let tof = -1
let tor2 = -1
let t10 = -1
let t90 = -1
let t90f = -1
let t10f = -1
let iav = 0
tran 1p 136n 0 2p
meas tran tir when v(in)=$&vth rise=5
meas tran tif when v(in)=$&vth fall=5
meas tran tor when v(out)=$&vth rise=1 from=$&tir
meas tran tof when v(out)=$&vth fall=1 from=$&tif
meas tran tor2 when v(out)=$&vth rise=1 from=$&tor
meas tran t10 when v(out)=$&v10 rise=1 from=$&tir
meas tran t90 when v(out)=$&v90 rise=1 from=$&tir
meas tran t90f when v(out)=$&v90 fall=1 from=$&tif
meas tran t10f when v(out)=$&v10 fall=1 from=$&tif
let ta = tir
let tb = tir + 3e-9
meas tran iav avg i(vddo) from=$&ta to=$&tb
wrdata gate.txt v(in1) v(out1) v(ck1) v(xg1.gb) v(in14) v(out14) v(ck14) v(xg14.gb) v(outph) v(outpl) v(inea) v(outea) v(ena) v(ineb) v(outeb) v(enb) v(inra) v(outra) v(ckra) v(inrb) v(outrb) v(ckrb)
destroy all
let bad = 0
if tir < 0
  let bad = 1
end
if tif < 0
  let bad = 1
end
if tor < 0
  let bad = 1
end
if tof < 0
  let bad = 1
end
if tor2 < 0
  let bad = 1
end
if t10 < 0
  let bad = 1
end
if t90 < 0
  let bad = 1
end
if t90f < 0
  let bad = 1
end
if t10f < 0
  let bad = 1
end
if bad > 0
  echo "ERROR: outbuf bench: an OUT or IN edge was not found"
  quit 1
end
let per = tor2 - tor
if abs(per - 1e-9) > 5e-12
  echo "ERROR: outbuf bench: OUT period $&per s, not the 1 ns of IN"
  quit 1
end
let delay_rise_ps = 1e12 * (tor - tir)
let delay_fall_ps = 1e12 * (tof - tif)
let delay_ps = (delay_rise_ps + delay_fall_ps) / 2
let rise_ps = 1e12 * (t90 - t10)
let fall_ps = 1e12 * (t10f - t90f)
let hi_t = tof - tor
if hi_t < 0
  let hi_t = hi_t + per
end
let duty_pct = 100 * hi_t / per
let power_mw = -1e3 * vddv * iav
if power_mw <= 0
  echo "ERROR: outbuf bench: supply power $&power_mw mW"
  quit 1
end
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "delay_ps = $&delay_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "duty_pct = $&duty_pct"
echo "power_mw = $&power_mw"
.endc
.end
