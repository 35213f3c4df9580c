* ibrim ring bench: band sweep of ibrim_ring (16 band codes x 3 VCTRL points over the window)
*
* Set-up: the ring runs free (REF held low, SEL low). EN steps high at 0.1 ns through 100 ohm with
* a 40 ps edge: that is the start-up kick, the ring leaves its parked state (OUT low, FB high), so
* every run starts from the same state and oscillates. Loads: 10 fF on OUT for its next stages
* (TSPC counter clock ~5 fF, divide-by-2 input ~3 fF, inverter-chain input ~4 fF; the cell adds
* 2 fF of wire estimate on OUT itself), 3 fF on FB (the select counter's AND gate).
* Code pins and VCTRL are static levels (VCTRL sees gates only).
* Each point is one transient of ~10.5 ring periods with a max step of period/50 (the period guess
* is the previous point's; the sweep runs each band at VCTRL = 0.85, 0.6 and 0.35 V, the window's
* ends and its middle, bands from fastest to slowest). f = 4 / (t(8th rising edge of OUT) -
* t(4th)), crossings at vdd/2; the first three periods (mirror and band-bank nodes settling) are
* skipped. (Until 20 Dec the grid had 5 points and f was read over 8 periods: on the same netlist
* at ss 125 C and ff -40 C, the rows' extremes, this grid read f_high 1025.09 / 2049.28 MHz against
* 1025.37 / 2050.25, f_low 210.32 / 504.46 against 210.09 / 506.19, overlap 51.45 / 62.79 % against
* 51.57 / 62.97 %, at 0.43 of the CPU; docs/notes/ci-budget.md.) Each measure is checked:
* a missed edge reruns the point with a longer transient (at most 3 tries); a point that still
* fails stops the bench with exit code 1 and prints no figure.
* Then two more transients at the 1000 MHz point of band_1g (VCTRL_1g -+ 25 mV) give the local
* gain and the interpolated VCTRL; they also give the supply current near 1000 MHz (table line).
* Figures (each "name = number"): f_low_mhz (band 15 at VCTRL = 0.35 V), f_high_mhz (band 0 at
* 0.85 V), overlap_pct (least overlap of adjacent band windows, in % of the narrower window's span,
* negative for a gap), band_1g (the band whose window centre is closest to 1000 MHz), vctrl_1g
* (VCTRL giving 1000 MHz in that band, interpolated), kvco_mhz_per_v (df/dVCTRL at 1000 MHz in
* that band). Table lines start with '*'.
* Run time: 50 transients, 82 to 87 s of CPU at ss 125 C and ff -40 C (one ngspice thread, with
* three other runs beside it).
.include cells/ibrim_ring.sp

Vdd vdd 0 {vdd}
Vctrl vctrl 0 0.85
Vref ref 0 0
Vsel sel 0 0
Ven en_s 0 pwl(0 0 100p 0 140p {vdd})
Ren en_s en 100
Vb3 b3 0 0
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
Xdut vdd 0 vctrl ref sel en b3 b2 b1 b0 out fb own refm ibrim_ring
Cload_out out 0 10f
Cload_fb fb 0 3f
Cload_own own 0 5f
Cload_refm refm 0 5f

.options method=trap
.save v(out) i(vdd)

.control
let vddv = @vdd[dc]
let vth = vddv / 2
compose vc values 0.85 0.6 0.35
let nv = length(vc)
let nb = 16
let f = vector(nb * nv)
let tguess = 1.2e-9
let nfail = 0

* ---- the grid: for each band, VCTRL from 0.85 V down to 0.35 V; f in MHz into f[code*nv + j]
let code = 0
while code < nb
  let c3 = floor(code / 8)
  let c2 = floor(code / 4) - 2 * floor(code / 8)
  let c1 = floor(code / 2) - 2 * floor(code / 4)
  let c0 = code - 2 * floor(code / 2)
  let v3 = c3 * vddv
  let v2 = c2 * vddv
  let v1 = c1 * vddv
  let v0 = c0 * vddv
  alter vb3 dc = $&v3
  alter vb2 dc = $&v2
  alter vb1 dc = $&v1
  alter vb0 dc = $&v0
  let j = 0
  while j < nv
    let vcj = vc[j]
    alter vctrl dc = $&vcj
    let tries = 0
    let done = 0
    while done < 1
      let tstop = 0.3e-9 + 10.5 * tguess * (1 + tries)
      let tmax = tguess / 50
      tran $&tmax $&tstop 0 $&tmax
      let ta = -1
      let tb = -1
      meas tran ta when v(out)=$&vth rise=4
      meas tran tb when v(out)=$&vth rise=8
      if ta > 0
        if tb > ta
          let done = 1
          let per = (tb - ta) / 4
          let f[code * nv + j] = 1e-6 / per
          let tguess = per
        end
      end
      if done < 1
        let tries = tries + 1
        if tries > 2
          let done = 2
          let nfail = nfail + 1
          let f[code * nv + j] = 0
        end
      end
      destroy all
    end
    let j = j + 1
  end
  if f[code * nv] > 0
    let tguess = 1e-6 / f[code * nv]
  end
  let code = code + 1
end

echo "* band   f (MHz) at VCTRL = 0.85 0.6 0.35 V"
let code = 0
while code < nb
  let k = code * nv
  let fa = f[k]
  let fb = f[k+1]
  let fc = f[k+2]
  echo "* band $&code : $&fa $&fb $&fc"
  let code = code + 1
end
echo "* failed points: $&nfail"
if nfail > 0
  echo "ERROR: ring bench: $&nfail point(s) without 12 OUT periods (no oscillation or too slow)"
  quit 1
end

* ---- band windows (min and max over the VCTRL points) and the monotonic check
let lo = vector(nb)
let hi = vector(nb)
let nonmono = 0
let code = 0
while code < nb
  let k = code * nv
  let lo[code] = f[k]
  let hi[code] = f[k]
  let j = 1
  while j < nv
    if f[k + j] < lo[code]
      let lo[code] = f[k + j]
    end
    if f[k + j] > hi[code]
      let hi[code] = f[k + j]
    end
    if f[k + j] >= f[k + j - 1]
      let nonmono = nonmono + 1
    end
    let j = j + 1
  end
  if code > 0
    if f[k] >= f[k - nv]
      let nonmono = nonmono + 1
    end
  end
  let code = code + 1
end
echo "* non-monotonic steps (in VCTRL or in code): $&nonmono"

* ---- least overlap of adjacent bands, % of the narrower span
let ovmin = 1e9
let code = 0
while code < nb - 1
  let top = hi[code]
  if hi[code + 1] < top
    let top = hi[code + 1]
  end
  let bot = lo[code]
  if lo[code + 1] > bot
    let bot = lo[code + 1]
  end
  let spa = hi[code] - lo[code]
  let spb = hi[code + 1] - lo[code + 1]
  let spn = spa
  if spb < spn
    let spn = spb
  end
  let ov = 100 * (top - bot) / spn
  echo "* overlap of bands $&code and next: $&ov %"
  if ov < ovmin
    let ovmin = ov
  end
  let code = code + 1
end

* ---- band whose window centre is closest to 1000 MHz; its grid estimate of VCTRL at 1000 MHz
let best = 0
let dbest = 1e9
let code = 0
while code < nb
  let cen = (lo[code] + hi[code]) / 2
  let dd = abs(cen - 1000)
  if dd < dbest
    let dbest = dd
    let best = code
  end
  let code = code + 1
end
let k = best * nv
let vg = -1
let j = 0
while j < nv - 1
  let fh = f[k + j]
  let fl = f[k + j + 1]
  if fh >= 1000
    if fl <= 1000
      let vh = vc[j]
      let vl = vc[j + 1]
      let vg = vl + (1000 - fl) * (vh - vl) / (fh - fl)
    end
  end
  let j = j + 1
end

* ---- local gain at 1000 MHz: two more points at vg -+ 25 mV in band 'best'
let v1g = -1
let kv = 0
let iddm = 0
if vg > 0
  let c3 = floor(best / 8)
  let c2 = floor(best / 4) - 2 * floor(best / 8)
  let c1 = floor(best / 2) - 2 * floor(best / 4)
  let c0 = best - 2 * floor(best / 2)
  let v3 = c3 * vddv
  let v2 = c2 * vddv
  let v1 = c1 * vddv
  let v0 = c0 * vddv
  alter vb3 dc = $&v3
  alter vb2 dc = $&v2
  alter vb1 dc = $&v1
  alter vb0 dc = $&v0
  let vpair = vector(2)
  let vpair[0] = vg - 0.025
  let vpair[1] = vg + 0.025
  let fpair = vector(2)
  let ipair = vector(2)
  let tguess = 1e-9
  let j = 0
  while j < 2
    let vcj = vpair[j]
    alter vctrl dc = $&vcj
    let tries = 0
    let done = 0
    while done < 1
      let tstop = 0.3e-9 + 10.5 * tguess * (1 + tries)
      let tmax = tguess / 50
      tran $&tmax $&tstop 0 $&tmax
      let ta = -1
      let tb = -1
      meas tran ta when v(out)=$&vth rise=4
      meas tran tb when v(out)=$&vth rise=8
      if ta > 0
        if tb > ta
          let done = 1
          let fpair[j] = 4e-6 / (tb - ta)
          meas tran iavg avg i(vdd) from=$&ta to=$&tb
          let ipair[j] = -iavg
        end
      end
      if done < 1
        let tries = tries + 1
        if tries > 2
          let done = 2
          let nfail = nfail + 1
        end
      end
      destroy all
    end
    let j = j + 1
  end
  if nfail > 0
    echo "ERROR: ring bench: a point near 1000 MHz was not measured"
    quit 1
  end
  let kv = (fpair[1] - fpair[0]) / (vpair[1] - vpair[0])
  let v1g = vpair[0] + (1000 - fpair[0]) / kv
  let iddm = 1e3 * (ipair[0] + ipair[1]) / 2
  let fa = fpair[0]
  let fb = fpair[1]
  let va = vpair[0]
  let vb = vpair[1]
  echo "* band $&best near 1000 MHz: f($&va V) = $&fa MHz, f($&vb V) = $&fb MHz"
  echo "* supply current of the ring near 1000 MHz (band $&best): $&iddm mA"
else
  echo "* 1000 MHz is outside the window of band $&best"
end

let flow = f[(nb - 1) * nv + nv - 1]
let fhigh = f[0]
echo "f_low_mhz = $&flow"
echo "f_high_mhz = $&fhigh"
echo "overlap_pct = $&ovmin"
echo "band_1g = $&best"
echo "vctrl_1g = $&v1g"
echo "kvco_mhz_per_v = $&kv"
.endc
.end
