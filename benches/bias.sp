* ibrim bias bench: ibrim_bias into the pump, its current, its supply dependence and its start-up from a dead state
*
* Set-up as in ibrim_core: ibrim_bias sources IBIAS into ibrim_pump (its reference diode; I = 4,
* T = 0, EN high, UP and DN idle), OUT held at VDD / 2 by the controlled source Eout (the loop
* capacitor's place, following the supply during its ramp). Vib (0 V) reads IBIAS; Vmb (0 V)
* reads the bias cell's own supply current. Vdd is a DC source for the operating points and a
* ramp 0 -> vdd (from 10 ns, length tr) for the start-up transients.
* Runs:
*   1. Operating point at vdd: ibias_ua, v_ibias_v (the pump's diode voltage), idd_bias_ua.
*   2. Operating points at vdd x 0.95 and x 1.05: ibias_vlo_ua, ibias_vhi_ua.
*   3. Start-up from a dead state (uic: every node at 0 V, no operating point), the supply
*      ramping over tr = 100 ns and 1 us: start100_ns and start1u_ns = the time from the end of
*      the ramp until IBIAS reaches 90 % of the operating point's value (negative: reached during
*      the ramp); start_end_pct = IBIAS at the end of each run (400 ns after the 100 ns ramp,
*      1 us after the 1 us one) against the operating point's, the larger deviation (%).
* Every measure is checked (it must find its event); a failed check prints ERROR, no figure, and
* quits with exit code 1. Table lines start with '*'.
.include cells/ibrim_bias.sp
.include cells/ibrim_pump.sp

.param tr = 100n
Vdd vdd 0 dc {vdd} pwl(0 0 10n 0 {10n + tr} {vdd})
Vmb vdd vddb 0
Xbias vddb 0 ibias_s ibrim_bias
Vib ibias_s ibias 0
Xpump vdd 0 0 vdd 0 vdd ibias vdd 0 0 0 0 0 0 0 vdd out ibrim_pump
Eout out 0 vdd 0 0.5
.options method=trap
.save i(vib) i(vmb) v(ibias)

.control
let vddv = @vdd[dc]
* scalars read from an analysis are made here first, so that they outlive its plot
let ib = 0
let vibv = 0
let idb = 0
let iblo = 0
let ibhi = 0
let t90 = -1
let iend = 0

op
let ib = i(vib)
let vibv = v(ibias)
let idb = i(vmb)
destroy all
if ib < 5e-6
  echo "ERROR: bias bench: IBIAS $&ib A at the operating point (not started, or a wrong sign)"
  quit 1
end
let vlo = 0.95 * vddv
let vhi = 1.05 * vddv
alter vdd dc = $&vlo
op
let iblo = i(vib)
destroy all
alter vdd dc = $&vhi
op
let ibhi = i(vib)
destroy all
alter vdd dc = $&vddv

let ibias_ua = 1e6 * ib
let v_ibias_v = vibv
let idd_bias_ua = 1e6 * idb
let ibias_vlo_ua = 1e6 * iblo
let ibias_vhi_ua = 1e6 * ibhi
echo "* operating point: IBIAS $&ibias_ua uA at $&v_ibias_v V, bias supply $&idd_bias_ua uA; at $&vlo V $&ibias_vlo_ua uA, at $&vhi V $&ibias_vhi_ua uA"

* ---- start-up from a dead state
let i90 = 0.9 * ib
compose ramps values 100e-9 1e-6
let tst = vector(2)
let dend = vector(2)
let j = 0
while j < 2
  let trj = ramps[j]
  alterparam tr = $&trj
  reset
  let tend = 10e-9 + trj
  if j = 0
    let tstop = tend + 400e-9
  else
    let tstop = tend + 1e-6
  end
  tran 0.1n $&tstop 0 1n uic
  let t90 = -1
  let iend = 0
  meas tran t90 when i(vib)=$&i90 rise=1
  meas tran iend find i(vib) at=$&tstop
  destroy all
  if t90 < 0
    echo "ERROR: bias bench: IBIAS did not reach 90 % after a $&trj s ramp"
    quit 1
  end
  let tst[j] = 1e9 * (t90 - tend)
  let dend[j] = 100 * (iend / ib - 1)
  let a = tst[j]
  let b = dend[j]
  echo "* start-up, dead state, ramp $&trj s: IBIAS at 90 % $&a ns after the ramp's end; at the end of the run $&b % from the operating point"
  let j = j + 1
end
let start_end = abs(dend[0])
if abs(dend[1]) > start_end
  let start_end = abs(dend[1])
end
if start_end > 5
  echo "ERROR: bias bench: IBIAS ends $&start_end % away from its operating point after start-up"
  quit 1
end

let a = tst[0]
let b = tst[1]
echo "ibias_ua = $&ibias_ua"
echo "v_ibias_v = $&v_ibias_v"
echo "idd_bias_ua = $&idd_bias_ua"
echo "ibias_vlo_ua = $&ibias_vlo_ua"
echo "ibias_vhi_ua = $&ibias_vhi_ua"
echo "start100_ns = $&a"
echo "start1u_ns = $&b"
echo "start_end_pct = $&start_end"
.endc
.end
