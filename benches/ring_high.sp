* ibrim ring bench, fast end only: f_high_mhz of ibrim_ring (band 0000 at VCTRL = 0.85 V)
*
* The drawn ring's configuration (signoff/ibrim_ring.toml) reads one figure of the ring bench,
* f_high_mhz (the fastest band at the fast end of the control window). This deck measures that
* point exactly as benches/ring.sp measures it, its first point: the same set-up, loads and
* reading, and no other point. The whole sweep (f_low_mhz, overlap_pct and the 1000 MHz point)
* is benches/ring.sp, the ring bench of signoff/ibrim.toml.
*
* Set-up (as benches/ring.sp): the ring runs free (REF held low, SEL low); EN steps high at
* 0.1 ns through 100 ohm with a 40 ps edge, the start-up kick from the parked state (OUT low, FB
* high). Loads: 10 fF on OUT (its next stages), 3 fF on FB, 5 fF on OWN and REFM. Code pins
* B3..B0 low (band 0000, the fastest), VCTRL at 0.85 V.
* One transient of ~10.5 periods of the 1.2 ns guess with a max step of guess/50; f = 4 /
* (t(8th rising edge of OUT) - t(4th)), crossings at vdd/2. A missed edge reruns the point with a
* longer transient (at most 3 tries); a point that still fails stops the bench with exit code 1
* and prints no figure.
* Run time: one transient, a fiftieth of benches/ring.sp's 50 (on the extracted first draft, the
* whole sweep took about 3 minutes of one thread a point; `signoff run signoff/ibrim_ring.toml`).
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
.save v(out)

.control
let vddv = @vdd[dc]
let vth = vddv / 2
let tguess = 1.2e-9
let fhigh = 0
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
      let fhigh = 4e-6 / (tb - ta)
    end
  end
  if done < 1
    let tries = tries + 1
    if tries > 2
      echo "ERROR: ring bench (fast end): band 0000 at 0.85 V without 8 OUT periods"
      quit 1
    end
  end
  destroy all
end
echo "* band 0000 at VCTRL = 0.85 V: $&fhigh MHz"
echo "f_high_mhz = $&fhigh"
.endc
.end
