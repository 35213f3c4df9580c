* ibrim pump bench: ibrim_pump fed by ibrim_bias; current per I code over the control window, UP/DN mismatch, trim unit
*
* Set-up: ibrim_bias sources IBIAS into the pump (as in ibrim_core; the bias has its own supply
* source Vddb, so that i(vdd) is the pump's own supply current; Vib, 0 V, reads IBIAS). OUT is held by the source Vout
* (the loop capacitor's place); UP, UPB, DN, DNB, EN and the code pins are static levels (the
* steering switches are held on or off; the pulses are the pfd bench's). i(vout) > 0 is current
* that the pump sources into OUT (UP), < 0 current that it sinks (DN).
* Runs (operating points and DC sweeps only, one ngspice thread):
*   1. For each I code 0..7 (T = 0): UP on (DN off), then DN on (UP off), OUT swept over the
*      control window 0.30-0.95 V in 10 mV steps. Per code: Iup and Idn at 0.6 V, UP/DN - 1 at
*      0.6 V, and the largest deviation of either current over the window from its 0.6 V value.
*   2. I = 4: OUT swept 0.10-1.20 V in 5 mV steps; the window edges are the lowest and highest
*      OUT around 0.6 V at which both currents stay within 10 % of their 0.6 V values.
*   3. Trim unit at I = 0, 4, 7, OUT = 0.6 V, UP on (every trim bit acts on the UP source since
*      21 Dec): from T = 0 to T = +15 (T3..T0 set), / 15; from T = 0 to T = -16 (T4 alone), / 16;
*      and the major carry, from T = -1 (all bits set) to T = 0; in % of Iup at T = 0.
*   4. Supply current of the pump at I = 4, OUT = 0.6 V, UP and DN idle, EN high and EN low; and
*      the current into OUT with EN low and UP/DN held on (leakage of the gated pump).
*   5. Replica node (xpump.vrep) minus OUT, I = 4, UP and DN idle (both currents steered to the
*      replica node), OUT swept 0.20-1.00 V in 10 mV steps.
* Every value read from a sweep is checked (sign, range); a failed check prints ERROR, no
* figure, and quits with exit code 1.
* Figures ("name = number"): ibias_ua; icp<k>_ua (mean of Iup and Idn at 0.6 V, k = I code),
* updn<k>_pct (Iup / Idn - 1 at 0.6 V, %), dev<k>_pct (largest deviation over 0.30-0.95 V, %),
* dev_worst_pct (over all codes), win_lo_v, win_hi_v (I = 4), trim_up_pct, trim_msb_pct, trim_carry_pct
* (I = 4, in % of Icp), idd_ua, idd_off_ua (pump supply, EN high / low, I = 4), leak_off_na (EN low,
* the larger of the two), rep_err_mv (largest |replica node - OUT| over OUT = 0.30-0.90 V).
* Table lines start with '*'.
.include cells/ibrim_bias.sp
.include cells/ibrim_pump.sp

Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Xbias vddb 0 ibias_s ibrim_bias
Vib ibias_s ibias 0
Xpump vdd 0 up upb dn dnb ibias i2 i1 i0 t4 t3 t2 t1 t0 en out ibrim_pump
Vout out 0 0.6
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Ven en 0 {vdd}
Vi2 i2 0 0
Vi1 i1 0 0
Vi0 i0 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0

.control
let vddv = @vdd[dc]
let nerr = 0
let icp = vector(8)
let updn = vector(8)
let dev = vector(8)
* scalars read from an analysis are made here first, so that they outlive its plot
let ib = 0
let ibs = 0
let iu6 = 0
let id6 = 0
let du = 0
let dd = 0
let u0 = 0
let u15 = 0
let d0 = 0
let d16 = 0
let idd = 0
let iddoff = 0
let lku = 0
let lkd = 0
let rep = -1
let np = 0

* ---- bias current into the pump's reference diode (I = 0, idle)
op
let ib = i(vib)
let ibs = -i(vddb)
destroy all
let ibias_ua = 1e6 * ib
let ibs_ua = 1e6 * ibs
echo "* bias: IBIAS $&ibias_ua uA into the pump, bias supply $&ibs_ua uA"
if ibias_ua < 5
  echo "ERROR: pump bench: IBIAS $&ibias_ua uA (the bias did not start, or a wrong sign)"
  quit 1
end

* ---- 1. each I code over the window 0.30-0.95 V (index 30 = 0.60 V)
let n = 0
while n < 8
  let v2 = floor(n / 4) * vddv
  let v1 = (floor(n / 2) - 2 * floor(n / 4)) * vddv
  let v0 = (n - 2 * floor(n / 2)) * vddv
  alter vi2 dc = $&v2
  alter vi1 dc = $&v1
  alter vi0 dc = $&v0
  * UP on, DN off
  alter vup dc = $&vddv
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $&vddv
  dc vout 0.3 0.95 0.01
  let iu = i(vout)
  let ok = length(iu)
  if ok < 66
    echo "ERROR: pump bench: UP sweep of code $&n has $&ok points"
    quit 1
  end
  let iu6 = iu[30]
  let du = 100 * vecmax(abs(iu / iu6 - 1))
  destroy all
  * DN on, UP off
  alter vup dc = 0
  alter vupb dc = $&vddv
  alter vdn dc = $&vddv
  alter vdnb dc = 0
  dc vout 0.3 0.95 0.01
  let id = -i(vout)
  let ok = length(id)
  if ok < 66
    echo "ERROR: pump bench: DN sweep of code $&n has $&ok points"
    quit 1
  end
  let id6 = id[30]
  let dd = 100 * vecmax(abs(id / id6 - 1))
  destroy all
  if iu6 < 5e-6
    echo "ERROR: pump bench: code $&n: UP current $&iu6 A at 0.6 V (wrong sign or off)"
    let nerr = nerr + 1
  end
  if id6 < 5e-6
    echo "ERROR: pump bench: code $&n: DN current $&id6 A at 0.6 V (wrong sign or off)"
    let nerr = nerr + 1
  end
  let icp[n] = 1e6 * (iu6 + id6) / 2
  let updn[n] = 100 * (iu6 / id6 - 1)
  let dev[n] = du
  if dd > du
    let dev[n] = dd
  end
  let a = 1e6 * iu6
  let b = 1e6 * id6
  echo "* code $&n: Iup $&a uA, Idn $&b uA at 0.6 V; worst deviation over 0.30-0.95 V: UP $&du %, DN $&dd %"
  let n = n + 1
end
if nerr > 0
  quit 1
end

* ---- 2. window edges at I = 4 (OUT 0.10-1.20 V, 5 mV steps, index 100 = 0.60 V): walk down
*      and up from 0.6 V while the current stays within 10 % of its 0.6 V value, UP then DN
alter vi2 dc = $&vddv
alter vi1 dc = 0
alter vi0 dc = 0
let wlo = vector(2)
let whi = vector(2)
let s = 0
while s < 2
  if s = 0
    alter vup dc = $&vddv
    alter vupb dc = 0
    alter vdn dc = 0
    alter vdnb dc = $&vddv
  else
    alter vup dc = 0
    alter vupb dc = $&vddv
    alter vdn dc = $&vddv
    alter vdnb dc = 0
  end
  dc vout 0.1 1.2 0.005
  let w = i(vout)
  let wv = v(out)
  let np = length(w)
  if np < 221
    echo "ERROR: pump bench: window sweep has $&np points"
    quit 1
  end
  let wv06 = wv[100]
  if abs(wv06 - 0.6) > 1e-6
    echo "ERROR: pump bench: the window sweep's point 100 is not at 0.6 V"
    quit 1
  end
  let w = w / w[100]
  let k = 100
  let wlo[s] = -1
  while k >= 0
    if abs(w[k] - 1) <= 0.1
      let wlo[s] = wv[k]
      let k = k - 1
    else
      let k = -1
    end
  end
  let k = 100
  let whi[s] = -1
  while k < 221
    if abs(w[k] - 1) <= 0.1
      let whi[s] = wv[k]
      let k = k + 1
    else
      let k = 999
    end
  end
  destroy all
  let s = s + 1
end
let lo = wlo[0]
if wlo[1] > lo
  let lo = wlo[1]
end
let hi = whi[0]
if whi[1] < hi
  let hi = whi[1]
end
if lo < 0
  echo "ERROR: pump bench: no window found at I = 4"
  quit 1
end
let a = wlo[0]
let b = whi[0]
let c = wlo[1]
let d = whi[1]
echo "* I = 4, within 10 % of the 0.6 V value (sweep 0.10-1.20 V): UP $&a to $&b V, DN $&c to $&d V"

* ---- 3. trim unit at I = 0, 4, 7, OUT = 0.6 V
compose tcodes values 0 4 7
let tu = vector(3)
let td = vector(3)
let tk = vector(3)
let j = 0
while j < 3
  let n = tcodes[j]
  let v2 = floor(n / 4) * vddv
  let v1 = (floor(n / 2) - 2 * floor(n / 4)) * vddv
  let v0 = (n - 2 * floor(n / 2)) * vddv
  alter vi2 dc = $&v2
  alter vi1 dc = $&v1
  alter vi0 dc = $&v0
  * UP on: T = 0, then T = +15
  alter vup dc = $&vddv
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $&vddv
  op
  let u0 = i(vout)
  destroy all
  alter vt3 dc = $&vddv
  alter vt2 dc = $&vddv
  alter vt1 dc = $&vddv
  alter vt0 dc = $&vddv
  op
  let u15 = i(vout)
  destroy all
  alter vt3 dc = 0
  alter vt2 dc = 0
  alter vt1 dc = 0
  alter vt0 dc = 0
  * UP on: T = -16 (T4 alone), then T = -1 (all bits): the MSB and the major carry, both on UP
  alter vt4 dc = $&vddv
  op
  let d16 = i(vout)
  destroy all
  alter vt3 dc = $&vddv
  alter vt2 dc = $&vddv
  alter vt1 dc = $&vddv
  alter vt0 dc = $&vddv
  op
  let d0 = i(vout)
  destroy all
  alter vt4 dc = 0
  alter vt3 dc = 0
  alter vt2 dc = 0
  alter vt1 dc = 0
  alter vt0 dc = 0
  if u0 < 5e-6
    echo "ERROR: pump bench: trim run, UP current $&u0 A"
    quit 1
  end
  let tu[j] = 100 * (u15 - u0) / 15 / u0
  let td[j] = 100 * (u0 - d16) / 16 / u0
  let tk[j] = 100 * (u0 - d0) / u0
  let a = tu[j]
  let b = td[j]
  let c = tk[j]
  let ua = 1e9 * (u15 - u0) / 15
  let da = 1e9 * (u0 - d16) / 16
  echo "* trim unit at I = $&n: T 0 -> +15: $&ua nA ($&a % of Iup) a code; T 0 -> -16: $&da nA ($&b %) a code; T -1 -> 0 (the major carry): $&c %"
  let j = j + 1
end

* ---- 4. supply current at I = 4 (UP, DN idle), EN high and low; OUT leakage with EN low
alter vi2 dc = $&vddv
alter vi1 dc = 0
alter vi0 dc = 0
alter vup dc = 0
alter vupb dc = $&vddv
alter vdn dc = 0
alter vdnb dc = $&vddv
op
let idd = -i(vdd)
destroy all
alter ven dc = 0
op
let iddoff = -i(vdd)
destroy all
alter vup dc = $&vddv
alter vupb dc = 0
op
let lku = i(vout)
destroy all
alter vup dc = 0
alter vupb dc = $&vddv
alter vdn dc = $&vddv
alter vdnb dc = 0
op
let lkd = i(vout)
destroy all
let leak = abs(lku)
if abs(lkd) > leak
  let leak = abs(lkd)
end
let leak_na = 1e9 * leak
let lku_na = 1e9 * lku
let lkd_na = 1e9 * lkd
echo "* EN low, I = 4: current into OUT with UP held on $&lku_na nA, with DN held on $&lkd_na nA"

* ---- 5. replica node against OUT, I = 4, UP and DN both steered to the replica node, EN high
alter ven dc = $&vddv
alter vup dc = 0
alter vupb dc = $&vddv
alter vdn dc = 0
alter vdnb dc = $&vddv
dc vout 0.2 1.0 0.01
let er = 1e3 * (v(xpump.vrep) - v(out))
let np = length(er)
if np < 81
  echo "ERROR: pump bench: replica sweep has $&np points"
  quit 1
end
let rep = 0
let k = 10
while k <= 70
  if abs(er[k]) > rep
    let rep = abs(er[k])
  end
  let k = k + 1
end
let a = er[0]
let b = er[10]
let c = er[40]
let d = er[70]
let e = er[80]
destroy all
echo "* replica node - OUT (I = 4, UP and DN to the replica): $&a mV at 0.2 V, $&b at 0.3 V, $&c at 0.6 V, $&d at 0.9 V, $&e at 1.0 V"

let worst = vecmax(dev)
let r0 = icp[0] / ibias_ua
echo "* Icp(I = 0) / IBIAS = $&r0"
let a = icp[0]
echo "icp0_ua = $&a"
let a = updn[0]
echo "updn0_pct = $&a"
let a = dev[0]
echo "dev0_pct = $&a"
let a = icp[1]
echo "icp1_ua = $&a"
let a = updn[1]
echo "updn1_pct = $&a"
let a = dev[1]
echo "dev1_pct = $&a"
let a = icp[2]
echo "icp2_ua = $&a"
let a = updn[2]
echo "updn2_pct = $&a"
let a = dev[2]
echo "dev2_pct = $&a"
let a = icp[3]
echo "icp3_ua = $&a"
let a = updn[3]
echo "updn3_pct = $&a"
let a = dev[3]
echo "dev3_pct = $&a"
let a = icp[4]
echo "icp4_ua = $&a"
let a = updn[4]
echo "updn4_pct = $&a"
let a = dev[4]
echo "dev4_pct = $&a"
let a = icp[5]
echo "icp5_ua = $&a"
let a = updn[5]
echo "updn5_pct = $&a"
let a = dev[5]
echo "dev5_pct = $&a"
let a = icp[6]
echo "icp6_ua = $&a"
let a = updn[6]
echo "updn6_pct = $&a"
let a = dev[6]
echo "dev6_pct = $&a"
let a = icp[7]
echo "icp7_ua = $&a"
let a = updn[7]
echo "updn7_pct = $&a"
let a = dev[7]
echo "dev7_pct = $&a"
let trim_up = tu[1]
let trim_msb = td[1]
let trim_carry = tk[1]
let idd_ua = 1e6 * idd
let iddoff_ua = 1e6 * iddoff
echo "ibias_ua = $&ibias_ua"
echo "dev_worst_pct = $&worst"
echo "win_lo_v = $&lo"
echo "win_hi_v = $&hi"
echo "trim_up_pct = $&trim_up"
echo "trim_msb_pct = $&trim_msb"
echo "trim_carry_pct = $&trim_carry"
echo "idd_ua = $&idd_ua"
echo "idd_off_ua = $&iddoff_ua"
echo "leak_off_na = $&leak_na"
echo "rep_err_mv = $&rep"
.endc
.end
