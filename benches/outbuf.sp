* ibrim outbuf bench: ibrim_outbuf at 1 GHz into 200 fF; delay, rise and fall, duty, supply power
*
* Set-up: IN comes from an ideal 1 GHz square wave (40 ps edges) through 100 ohm and two inverters
* sized as the ring's output buffer (n0.5u/p1u, n1u/p2u), with 8 fF more on IN for the select
* counter's and the prescaler's inputs that share the ring's OUT in ibrim_core. OUT drives 200 fF
* (the clock spine). The buffer has its own supply source Vddo. One transient of 8 ns, time step
* at most 2 ps (500 a cycle, trap); cycles 5 to 7 are read (crossings at VDD / 2, 10-90 %).
* Figures: delay_rise_ps (IN rising to OUT rising), delay_fall_ps, delay_ps (their mean), rise_ps,
* fall_ps (10-90 % at OUT), duty_pct (OUT high time / period), power_mw (mean supply power of the
* buffer over cycles 5 to 7, vdd x current).
* Every measure is checked (it must find its event); a failed check prints ERROR, no figure, and
* quits with exit code 1. Table lines start with '*'.
.include cells/ibrim_outbuf.sp

Vdd vdd 0 {vdd}
Vddo vddo 0 {vdd}
Vin in_s 0 pulse(0 {vdd} 0.2n 40p 40p 460p 1n)
Rin in_s in_r 100
Xi1 vdd 0 in_r in_m ibrim_outbufb_inv1
Xi2 vdd 0 in_m in ibrim_outbufb_inv2
Cin_other in 0 8f
Xdut vddo 0 in out ibrim_outbuf
Cload out 0 200f

.subckt ibrim_outbufb_inv1 VDD VSS A Y
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends ibrim_outbufb_inv1
.subckt ibrim_outbufb_inv2 VDD VSS A Y
XMN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends ibrim_outbufb_inv2

.options method=trap
.save v(in) v(out) i(vddo)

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
tran 1p 8n 0 2p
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
