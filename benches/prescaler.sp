* ibrim prescaler bench: ibrim_prescaler at 1.0 and 1.86 GHz input; ratio, duty, first edge, stop on EN low, supply
*
* Set-up: IN comes from an ideal square wave (40 ps edges) through 100 ohm and two inverters sized
* as the ring's output buffer (n0.5u/p1u, n1u/p2u), with 8 fF more on IN for the select counter's
* and the output buffer's inputs that share the ring's OUT in ibrim_core. OUT drives 10 fF (a logic
* input and its wire). EN comes through 100 ohm and the same two inverters; it rises at 1.9 ns
* (at the source), while IN is low. The prescaler has its own supply source Vddp.
* Runs (one transient each, time step at most 1/50 of the IN period, trap):
*   1. IN at 1.0 GHz, 46 ns; EN falls at 40 ns (while OUT is high). div_1g = time between OUT's
*      1st and 2nd rising edges / IN period, rounded to a whole number of IN periods (the
*      bench fails if it is more than a quarter period from one); duty_pct (OUT high / OUT period there); idd_1g_ua
*      (mean supply current over that OUT period); first_out_ns (OUT's first rising edge after
*      the first IN rising edge that follows EN's rise, both at VDD / 2 at the cell's pins; OUT
*      must not rise before that IN edge);
*      en_off_ns (EN falling at the pin to OUT below 10 % of VDD); out_off_max_v (highest OUT
*      from 2 ns after EN falls to the end, with IN still running).
*   2. IN at 1.86 GHz (the fastest band's fast end at ff in the ring bench), 21 ns: div_1g86
*      (1st to 2nd OUT rising edge / IN period, rounded as div_1g); c2p_ps, the first stage's
*      clock-to-P (its gated clock C1 rising to P1 crossing VDD / 2, mean of two successive
*      toggles, one rising, one falling, after 6.4 ns); in2c1_ps (IN rising to C1 rising, the EN gate).
* Every measure is checked (it must find its event); a failed check prints ERROR, no figure, and
* quits with exit code 1. Table lines start with '*'.
.include cells/ibrim_prescaler.sp

.param tper = 1n tenf = 40n
Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}
Vin in_s 0 pulse(0 {vdd} 0.2n 40p 40p {tper / 2 - 40p} {tper})
Rin in_s in_r 100
Xi1 vdd 0 in_r in_m ibrim_prescb_inv1
Xi2 vdd 0 in_m in ibrim_prescb_inv2
Cin_other in 0 8f
Ven en_s 0 pwl(0 0 1.9n 0 1.94n {vdd} {tenf} {vdd} {tenf + 40p} 0)
Ren en_s en_r 100
Xe1 vdd 0 en_r en_m ibrim_prescb_inv1
Xe2 vdd 0 en_m en ibrim_prescb_inv2
Xdut vddp 0 in en out ibrim_prescaler
Cload out 0 10f

.subckt ibrim_prescb_inv1 VDD VSS A Y
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends ibrim_prescb_inv1
.subckt ibrim_prescb_inv2 VDD VSS A Y
XMN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends ibrim_prescb_inv2

.options method=trap
.save v(in) v(en) v(out) i(vddp) v(xdut.c1) v(xdut.p1)

.control
let vddv = @vdd[dc]
let vth = vddv / 2
let v10 = 0.1 * vddv
* scalars read from an analysis are made here first, so that they outlive its plot
let ten = -1
let tin1 = -1
let to1 = -1
let to2 = -1
let to0 = -1
let tf2 = -1
let tenf = -1
let toff = -1
let vmax = -1
let iav = 0
let bad = 0

* ---- 1. 1.0 GHz
tran 1p 46n 0 20p
meas tran ten when v(en)=$&vth rise=1
meas tran tin1 when v(in)=$&vth rise=1 from=$&ten
meas tran to1 when v(out)=$&vth rise=1 from=$&tin1
meas tran to0 when v(out)=$&vth rise=1
meas tran to2 when v(out)=$&vth rise=2 from=$&tin1
meas tran tf2 when v(out)=$&vth fall=1 from=$&to1
meas tran iav avg i(vddp) from=$&to1 to=$&to2
meas tran tenf when v(en)=$&vth fall=1
meas tran toff when v(out)=$&v10 fall=1 from=$&tenf
let tq = tenf + 2e-9
meas tran vmax max v(out) from=$&tq to=46n
destroy all
if ten < 0
  let bad = 1
end
if tin1 < 0
  let bad = 1
end
if to1 < 0
  let bad = 1
end
if to2 < 0
  let bad = 1
end
if to0 < 0
  let bad = 1
end
if tf2 < 0
  let bad = 1
end
if tenf < 0
  let bad = 1
end
if toff < 0
  let bad = 1
end
if vmax < 0
  let bad = 1
end
if bad > 0
  echo "ERROR: prescaler bench: an edge at 1.0 GHz was not found"
  quit 1
end
if abs(to0 - to1) > 1e-12
  echo "ERROR: prescaler bench: OUT rose at $&to0 s, before the first IN edge after EN"
  quit 1
end
let rat = (to2 - to1) / 1e-9
let div_1g = floor(rat + 0.5)
let res1 = 1e12 * (to2 - to1 - div_1g * 1e-9)
if abs(rat - div_1g) > 0.25
  echo "ERROR: prescaler bench: OUT edges at 1.0 GHz are not locked to IN ($&rat periods)"
  quit 1
end
let duty_pct = 100 * (tf2 - to1) / (to2 - to1)
let idd_1g_ua = -1e6 * iav
let first_out_ns = 1e9 * (to1 - tin1)
let en_off_ns = 1e9 * (toff - tenf)
let out_off_max_v = vmax
echo "* 1.0 GHz: OUT rises at $&to1, $&to2 s: $&div_1g IN periods, off by $&res1 ps (the first edge ripples from the reset state); EN falls at $&tenf s, OUT below 10 % at $&toff s"

* ---- 2. 1.86 GHz
alterparam tper = 0.5376n
alterparam tenf = 1
reset
let to1 = -1
let to2 = -1
let dcr = -1
let dcf = -1
let dic = -1
let tin = -1
let tc1 = -1
let tp1 = -1
let tc2 = -1
let tp2 = -1
tran 1p 21n 0 10.752p
meas tran to1 when v(out)=$&vth rise=1
meas tran to2 when v(out)=$&vth rise=2
meas tran tin when v(in)=$&vth rise=1 from=6.4n
meas tran tc1 when v(xdut.c1)=$&vth rise=1 from=$&tin
meas tran tp1 when v(xdut.p1)=$&vth cross=1 from=$&tc1
meas tran tc2 when v(xdut.c1)=$&vth rise=1 from=$&tp1
meas tran tp2 when v(xdut.p1)=$&vth cross=1 from=$&tc2
let dcr = tp1 - tc1
let dcf = tp2 - tc2
let dic = tc1 - tin
destroy all
if to1 < 0
  let bad = 1
end
if to2 < 0
  let bad = 1
end
if tin < 0
  let bad = 1
end
if tc1 < 0
  let bad = 1
end
if tp1 < 0
  let bad = 1
end
if tc2 < 0
  let bad = 1
end
if tp2 < 0
  let bad = 1
end
if dcr <= 0
  let bad = 1
end
if dcf <= 0
  let bad = 1
end
if dic <= 0
  let bad = 1
end
if dic > 0.5376e-9
  let bad = 1
end
if bad > 0
  echo "ERROR: prescaler bench: an edge at 1.86 GHz was not found"
  quit 1
end
let rat = (to2 - to1) / 0.5376e-9
let div_1g86 = floor(rat + 0.5)
let res2 = 1e12 * (to2 - to1 - div_1g86 * 0.5376e-9)
if abs(rat - div_1g86) > 0.25
  echo "ERROR: prescaler bench: OUT edges at 1.86 GHz are not locked to IN ($&rat periods)"
  quit 1
end
echo "* 1.86 GHz: OUT rises at $&to1, $&to2 s: $&div_1g86 IN periods, off by $&res2 ps"

let c2p_ps = 1e12 * (dcr + dcf) / 2
let in2c1_ps = 1e12 * dic
echo "* 1.86 GHz: first stage, C1 rising to P1 crossing (the two toggles that follow the first IN edge after 6.4 ns) $&dcr s and $&dcf s; IN to C1 $&dic s"
echo "div_1g = $&div_1g"
echo "div_1g86 = $&div_1g86"
echo "duty_pct = $&duty_pct"
echo "idd_1g_ua = $&idd_1g_ua"
echo "first_out_ns = $&first_out_ns"
echo "en_off_ns = $&en_off_ns"
echo "out_off_max_v = $&out_off_max_v"
echo "c2p_ps = $&c2p_ps"
echo "in2c1_ps = $&in2c1_ps"
.endc
.end
