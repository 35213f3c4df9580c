* ibrim retimer bench: the select counter's enable retimer (ENI, the logic's ring_en, sampled at REF's falling edge and delayed; RSTN, the chip's reset, its clear) against REF, at one corner
*
* Block: ibrim_selcnt (cells/ibrim_selcnt.sp), its retimer part: REF, ENI and RSTN in, ENR out,
* the counter's EN tied to ENR as in ibrim_core. The counter's other inputs are static and parked
* (CLK and FB low, N = 10, OWN and REFM high as with the ring parked, FREE low). ENR carries the
* EN net's load in ibrim_core (ring, counter, prescaler, PFD and output buffer inputs and the
* core's wire estimate) as a capacitor, 35 fF, the value at which ENR's rise at tt here matched
* the whole-loop deck's at tt (benches/loop.sp, a development run of 36 ns, ENR 2.178 ns after
* REF's fall, on the drawn ring's extraction, with the retimer of before the clear).
* Six copies of the cell run side by side in one transient, each with its own REF, ENI and RSTN,
* every one a source with 50 ps edges through 50 ohm (REF also 2 fF of wire). RSTN is low at the
* operating point and high from 0.15 ns on, except where copy d drives it. REF rises at
* 0.5 + 10 k ns (mid-rail 25 ps later) and, at 50 % duty, falls 5 ns after; tcq is the logic's
* ring_en flop's clock-to-Q (sg13g2_dfrbp_1 in the kit's Liberty: 0.287 / 0.429 / 0.195 ns at
* tt / ss / ff, told by the supply). REF edges are counted from 0 in each copy.
*   a. REF at 50 %. ENI rises tcq after REF rise 0 and falls tcq after rise 2 (the logic's
*      timing); rises 1 ns before rise 4 (in the low half); falls 3 ns into the low half after
*      fall 5 (an asynchronous ENI fall); rises at rise 8 itself (a clock-to-Q of zero); drops for
*      100 ps 2 ns into the low half after fall 9 and for 300 ps 2 ns after fall 10 (glitches,
*      no change expected); falls at rise 11 itself. Each change is expected after the next REF
*      fall at which the master has it: falls 0, 2, 4, 6, 8 and 11.
*   b. REF at 50 %. ENI rises 200, 150, 100 and 50 ps (mid-rail to mid-rail) before REF falls 0,
*      3, 6 and 9, and falls tcq after rises 2, 5 and 8: each rise is expected after that fall or,
*      where the master did not take it in time, after the next one (the flop's race: either is a
*      change in REF's low half); each fall after falls 2, 5 and 8.
*   c. REF stopped high from 20.5 to 50.5 ns, and stopped low from 70.5 to 100.5 ns. ENI rises
*      tcq after rise 0, falls at 30.5 ns (REF high), rises tcq after the rise at 55.5 ns and
*      falls at 80.5 ns (REF low): the falls are expected after the REF falls at 50.5 and 105.5 ns,
*      the first REF falls after each (REF falls 2 and 5), not while REF is stopped.
*   d. The clear. ENI rises tcq after rise 0 and stays high to 80.5 ns. RSTN falls at 22.5 ns
*      (2 ns into a high half) and rises at 42.5 ns; falls for 1 ns at 58.5 ns (3 ns into a low
*      half: a clear shorter than the delay chain); and falls with ENI (the chip's reset) at
*      80.5 ns, while REF is stopped high from 70.5 to 100.5 ns, and rises at 90.5 ns. Each
*      RSTN fall is expected to drop ENR within 0.5 ns of it; after the first two, ENR rises
*      after the REF fall that follows RSTN's rise (falls 4 and 6); nothing changes at the REF
*      fall that ends the stop.
*   e, f. REF at 40 % and 60 % duty (high 4 and 6 ns at mid-rail): ENI rises tcq after rise 0,
*      falls tcq after rise 2, rises 1 ns before rise 4, falls 2 ns into the low half after fall
*      5, rises at rise 8 itself: expected after falls 0, 2, 4, 6 and 8.
* A change expected after REF fall k must be the only ENR crossing (at half the supply) of its
* copy in the window from 1 ns after that fall (dmin: above the ring's enable threshold, the
* least time after REF's fall at which an enable rise lets the parked ring wait for REF's next
* rise: 0.3 to 0.5 ns over tt, ff -40 C and ss 125 C, benches/dev/en_threshold.py) to REF's next
* rise; a clear's in the 0.5 ns after RSTN's fall. Every other crossing is a
* wrong change.
* Figures (`name = number`; six `retimer:` lines list each copy's delays and margins), in ns:
*   rise_delay_ns, fall_delay_ns   ENR's rise and fall after REF's fall, copy a's first two
*   early_delay_ns                 copy a's rise 1 ns before a REF rise, after that edge's fall
*   low_fall_delay_ns              copy a's ENI fall in a low half, after the next REF fall
*   hold_delay_ns                  the smaller of copy a's changes at a REF rise itself
*   setup_delay_ns                 the largest of copy b's four rises after the fall that passed
*                                  it; setup_late the count passed at the next fall
*   stop_high_delay_ns, stop_low_delay_ns   copy c's falls after the REF fall that ends or
*                                  follows each stop
*   clear_delay_ns                 the largest of copy d's three ENR falls after RSTN's fall
*   clear_release_delay_ns         the smaller of copy d's rises after the clear's release
*   duty40_min_delay_ns, duty40_low_margin_ns, duty60_min_delay_ns, duty60_low_margin_ns
*                                  copy e's and f's least delay and least margin (margin: from an
*                                  ENR change to REF's next rise)
*   min_delay_ns, max_delay_ns, low_margin_ns   over every change after a REF fall, all copies
*   wrong_changes, missing_changes  ENR crossings that are no expected change, and expected
*                                  changes not found once in their window, all copies
* A change not found reads -1 in its figures. Any wrong or missing change prints ERROR after the
* figures and quits with exit code 1.
.include cells/ibrim_selcnt.sp
.param ss_c={vdd < 1.17 ? 1 : 0} ff_c={vdd > 1.23 ? 1 : 0}
.param tcq={0.287n + 0.142n*ss_c - 0.092n*ff_c}
Vdd vdd 0 {vdd}
* RSTN of copies a, b, c, e and f: low at the operating point, high from 0.15 ns on
* copy a: REF at 50 %; ENI's six timed changes and two glitches (100 and 300 ps low)
Vref_a ref_a_src 0 pulse(0 {vdd} 0.5n 50p 50p 4.95n 10n)
Veni_a eni_a_src 0 pwl(0 0 {0.5n + tcq} 0 {0.55n + tcq} {vdd} {20.5n + tcq} {vdd}
+ {20.55n + tcq} 0 39.5n 0 39.55n {vdd} 58.5n {vdd} 58.55n 0 80.5n 0 80.55n {vdd}
+ 97.5n {vdd} 97.55n 0 97.6n 0 97.65n {vdd} 107.5n {vdd} 107.55n 0 107.8n 0 107.85n {vdd}
+ 110.5n {vdd} 110.55n 0)
Vrst_a rst_a_src 0 pwl(0 0 0.1n 0 0.15n {vdd})
* copy b: REF at 50 %; ENI rising 200, 150, 100 and 50 ps (mid-rail to mid-rail) before a REF fall
Vref_b ref_b_src 0 pulse(0 {vdd} 0.5n 50p 50p 4.95n 10n)
Veni_b eni_b_src 0 pwl(0 0 5.3n 0 5.35n {vdd} {20.5n + tcq} {vdd} {20.55n + tcq} 0
+ 35.35n 0 35.4n {vdd} {50.5n + tcq} {vdd} {50.55n + tcq} 0 65.4n 0 65.45n {vdd}
+ {80.5n + tcq} {vdd} {80.55n + tcq} 0 95.45n 0 95.5n {vdd})
Vrst_b rst_b_src 0 pwl(0 0 0.1n 0 0.15n {vdd})
* copy c: REF stopped high from 20.5 to 50.5 ns and low from 70.5 to 100.5 ns, ENI falling in each
Vref_c ref_c_src 0 pwl(0 0 0.5n 0 0.55n {vdd} 5.5n {vdd} 5.55n 0 10.5n 0 10.55n {vdd}
+ 15.5n {vdd} 15.55n 0 20.5n 0 20.55n {vdd} 50.5n {vdd} 50.55n 0 55.5n 0 55.55n {vdd}
+ 60.5n {vdd} 60.55n 0 65.5n 0 65.55n {vdd} 70.5n {vdd} 70.55n 0 100.5n 0 100.55n {vdd}
+ 105.5n {vdd} 105.55n 0 110.5n 0 110.55n {vdd} 115.5n {vdd} 115.55n 0 120.5n 0 120.55n {vdd})
Veni_c eni_c_src 0 pwl(0 0 {0.5n + tcq} 0 {0.55n + tcq} {vdd} 30.5n {vdd} 30.55n 0
+ {55.5n + tcq} 0 {55.55n + tcq} {vdd} 80.5n {vdd} 80.55n 0)
Vrst_c rst_c_src 0 pwl(0 0 0.1n 0 0.15n {vdd})
* copy d: the clear: RSTN low from 22.5 to 42.5 ns (REF running), for 1 ns at 58.5 ns, and from
* 80.5 to 90.5 ns with ENI (the chip's reset) while REF is stopped high from 70.5 to 100.5 ns
Vref_d ref_d_src 0 pwl(0 0 0.5n 0 0.55n {vdd} 5.5n {vdd} 5.55n 0 10.5n 0 10.55n {vdd}
+ 15.5n {vdd} 15.55n 0 20.5n 0 20.55n {vdd} 25.5n {vdd} 25.55n 0 30.5n 0 30.55n {vdd}
+ 35.5n {vdd} 35.55n 0 40.5n 0 40.55n {vdd} 45.5n {vdd} 45.55n 0 50.5n 0 50.55n {vdd}
+ 55.5n {vdd} 55.55n 0 60.5n 0 60.55n {vdd} 65.5n {vdd} 65.55n 0 70.5n 0 70.55n {vdd}
+ 100.5n {vdd} 100.55n 0 110.5n 0 110.55n {vdd} 115.5n {vdd} 115.55n 0 120.5n 0 120.55n {vdd})
Veni_d eni_d_src 0 pwl(0 0 {0.5n + tcq} 0 {0.55n + tcq} {vdd} {80.5n + tcq} {vdd} {80.55n + tcq} 0)
Vrst_d rst_d_src 0 pwl(0 0 0.1n 0 0.15n {vdd} 22.5n {vdd} 22.55n 0 42.5n 0 42.55n {vdd}
+ 58.5n {vdd} 58.55n 0 59.5n 0 59.55n {vdd} 80.5n {vdd} 80.55n 0 90.5n 0 90.55n {vdd})
* copies e and f: REF at 40 % and 60 % (high 4 and 6 ns at mid-rail); ENI rises and falls a
* clock-to-Q after a REF rise, rises 1 ns before one, falls 2 ns into a low half, rises at a REF rise
.param hie=4n hif=6n
Vref_e ref_e_src 0 pulse(0 {vdd} 0.5n 50p 50p {hie - 50p} 10n)
Veni_e eni_e_src 0 pwl(0 0 {0.5n + tcq} 0 {0.55n + tcq} {vdd} {20.5n + tcq} {vdd}
+ {20.55n + tcq} 0 39.5n 0 39.55n {vdd} {52.5n + hie} {vdd} {52.55n + hie} 0 80.5n 0 80.55n {vdd})
Vrst_e rst_e_src 0 pwl(0 0 0.1n 0 0.15n {vdd})
Vref_f ref_f_src 0 pulse(0 {vdd} 0.5n 50p 50p {hif - 50p} 10n)
Veni_f eni_f_src 0 pwl(0 0 {0.5n + tcq} 0 {0.55n + tcq} {vdd} {20.5n + tcq} {vdd}
+ {20.55n + tcq} 0 39.5n 0 39.55n {vdd} {52.5n + hif} {vdd} {52.55n + hif} 0 80.5n 0 80.55n {vdd})
Vrst_f rst_f_src 0 pwl(0 0 0.1n 0 0.15n {vdd})
* every source through 50 ohm; each copy's ENR into 35 fF, its REF node 2 fF of wire
Rref_a ref_a_src ref_a 50
Reni_a eni_a_src eni_a 50
Rrst_a rst_a_src rst_a 50
Xsc_a vdd 0 0 0 vdd 0 enr_a sel_a div_a vdd vdd rdo_a 0 ref_a eni_a enr_a rst_a ibrim_selcnt
Cenr_a enr_a 0 35f
Cref_a ref_a 0 2f
Rref_b ref_b_src ref_b 50
Reni_b eni_b_src eni_b 50
Rrst_b rst_b_src rst_b 50
Xsc_b vdd 0 0 0 vdd 0 enr_b sel_b div_b vdd vdd rdo_b 0 ref_b eni_b enr_b rst_b ibrim_selcnt
Cenr_b enr_b 0 35f
Cref_b ref_b 0 2f
Rref_c ref_c_src ref_c 50
Reni_c eni_c_src eni_c 50
Rrst_c rst_c_src rst_c 50
Xsc_c vdd 0 0 0 vdd 0 enr_c sel_c div_c vdd vdd rdo_c 0 ref_c eni_c enr_c rst_c ibrim_selcnt
Cenr_c enr_c 0 35f
Cref_c ref_c 0 2f
Rref_d ref_d_src ref_d 50
Reni_d eni_d_src eni_d 50
Rrst_d rst_d_src rst_d 50
Xsc_d vdd 0 0 0 vdd 0 enr_d sel_d div_d vdd vdd rdo_d 0 ref_d eni_d enr_d rst_d ibrim_selcnt
Cenr_d enr_d 0 35f
Cref_d ref_d 0 2f
Rref_e ref_e_src ref_e 50
Reni_e eni_e_src eni_e 50
Rrst_e rst_e_src rst_e 50
Xsc_e vdd 0 0 0 vdd 0 enr_e sel_e div_e vdd vdd rdo_e 0 ref_e eni_e enr_e rst_e ibrim_selcnt
Cenr_e enr_e 0 35f
Cref_e ref_e 0 2f
Rref_f ref_f_src ref_f 50
Reni_f eni_f_src eni_f 50
Rrst_f rst_f_src rst_f 50
Xsc_f vdd 0 0 0 vdd 0 enr_f sel_f div_f vdd vdd rdo_f 0 ref_f eni_f enr_f rst_f ibrim_selcnt
Cenr_f enr_f 0 35f
Cref_f ref_f 0 2f
.options rshunt=1e12
.tran 1p 122n 0 10p

.control
let vddv = @vdd[dc]
let vth = vddv / 2
let dmin = 1e-9
let clrmax = 0.5e-9
let nerr = 0
run
let wrong = 0
let missing = 0
let mind = 1e9
let maxd = 0
let lowm = 1e9
let c = 0
while c < 6
* a copy whose vectors are not in the run keeps these (no crossing): its changes are missing
  let vr = time * 0 - 1
  let ve = time * 0 - 1
  let vs = time * 0 - 1
  if c = 0
    let vr = v(ref_a)
    let ve = v(enr_a)
    let vs = v(rst_a)
    compose xk values 0 2 4 6 8 11
    compose xd values 1 0 1 0 1 0
    compose xa values 0 0 0 0 0 0
  end
  if c = 1
    let vr = v(ref_b)
    let ve = v(enr_b)
    let vs = v(rst_b)
    compose xk values 0 2 3 5 6 8 9
    compose xd values 1 0 1 0 1 0 1
    compose xa values 1 0 1 0 1 0 1
  end
  if c = 2
    let vr = v(ref_c)
    let ve = v(enr_c)
    let vs = v(rst_c)
    compose xk values 0 2 3 5
    compose xd values 1 0 1 0
    compose xa values 0 0 0 0
  end
  if c = 3
    let vr = v(ref_d)
    let ve = v(enr_d)
    let vs = v(rst_d)
    compose xk values 0 100 4 101 6 102
    compose xd values 1 0 1 0 1 0
    compose xa values 0 0 0 0 0 0
  end
  if c = 4
    let vr = v(ref_e)
    let ve = v(enr_e)
    let vs = v(rst_e)
    compose xk values 0 2 4 6 8
    compose xd values 1 0 1 0 1
    compose xa values 0 0 0 0 0
  end
  if c = 5
    let vr = v(ref_f)
    let ve = v(enr_f)
    let vs = v(rst_f)
    compose xk values 0 2 4 6 8
    compose xd values 1 0 1 0 1
    compose xa values 0 0 0 0 0
  end
* crossings at half the supply, counted on the whole record, then timed one by one
  let nsb = length(vr)
  let sb = vr gt vth
  let dsb = sb[1,nsb-1] - sb[0,nsb-2]
  let nrr = floor(mean(dsb gt 0.5) * (nsb - 1) + 0.5)
  let nfr = floor(mean(dsb lt -0.5) * (nsb - 1) + 0.5)
  let sb = ve gt vth
  let dsb = sb[1,nsb-1] - sb[0,nsb-2]
  let ner = floor(mean(dsb gt 0.5) * (nsb - 1) + 0.5)
  let nef = floor(mean(dsb lt -0.5) * (nsb - 1) + 0.5)
  let sb = vs gt vth
  let dsb = sb[1,nsb-1] - sb[0,nsb-2]
  let nsf = floor(mean(dsb lt -0.5) * (nsb - 1) + 0.5)
  let tr = vector(nrr + 1) * 0 - 1
  let tf = vector(nfr + 1) * 0 - 1
  let er = vector(ner + 1) * 0 - 1
  let ef = vector(nef + 1) * 0 - 1
  let tc = vector(nsf + 1) * 0 - 1
  let k = 0
  while k < nrr
    let kk = k + 1
    let tx = -1
    meas tran tx when vr=$&vth rise=$&kk
    let tr[k] = tx
    let k = k + 1
  end
  let k = 0
  while k < nfr
    let kk = k + 1
    let tx = -1
    meas tran tx when vr=$&vth fall=$&kk
    let tf[k] = tx
    let k = k + 1
  end
  let k = 0
  while k < ner
    let kk = k + 1
    let tx = -1
    meas tran tx when ve=$&vth rise=$&kk
    let er[k] = tx
    let k = k + 1
  end
  let k = 0
  while k < nef
    let kk = k + 1
    let tx = -1
    meas tran tx when ve=$&vth fall=$&kk
    let ef[k] = tx
    let k = k + 1
  end
  let k = 0
  while k < nsf
    let kk = k + 1
    let tx = -1
    meas tran tx when vs=$&vth fall=$&kk
    let tc[k] = tx
    let k = k + 1
  end
* each expected change: one ENR crossing of its direction, and none of the other, in its window
  let nev = length(xk)
  let dl = vector(nev) * 0 - 1
  let mg = vector(nev) * 0 - 1
  let lat = vector(nev) * 0
  let nmat = 0
  let i = 0
  while i < nev
    let kq = xk[i]
    let ok = 1
    let lo = 0
    let hi = 0
    let lo2 = 0
    let hi2 = 0
    let t0 = 0
    let t02 = 0
    if kq < 100
      if kq + 1 >= nrr
        let ok = 0
      else
        let t0 = tf[kq]
        let lo = tf[kq] + dmin
        let hi = tr[kq + 1]
        if xa[i] > 0.5
          if kq + 2 < nrr
            let t02 = tf[kq + 1]
            let lo2 = tf[kq + 1] + dmin
            let hi2 = tr[kq + 2]
          end
        end
      end
    else
      let j = kq - 100
      if j >= nsf
        let ok = 0
      else
        let t0 = tc[j]
        let lo = tc[j]
        let hi = tc[j] + clrmax
      end
    end
    let nw = 0
    let no = 0
    let tw = -1
    let late = 0
    let m = 0
    while m < ner + nef
      if m < ner
        let tx = er[m]
        let up = 1
      else
        let tx = ef[m - ner]
        let up = 0
      end
      let inw = 0
      if tx > lo
        if tx < hi
          let inw = 1
        end
      end
      if tx > lo2
        if tx < hi2
          let inw = 2
        end
      end
      if inw > 0
        if up = xd[i]
          let nw = nw + 1
          let tw = tx
          let late = inw - 1
        else
          let no = no + 1
        end
      end
      let m = m + 1
    end
    if ok > 0
      if nw = 1
        if no = 0
          let nmat = nmat + 1
          if late > 0
            let dl[i] = (tw - t02) * 1e9
            let mg[i] = (hi2 - tw) * 1e9
            let lat[i] = 1
          else
            let dl[i] = (tw - t0) * 1e9
            let mg[i] = (hi - tw) * 1e9
          end
          if kq < 100
            if dl[i] < mind
              let mind = dl[i]
            end
            if dl[i] > maxd
              let maxd = dl[i]
            end
            if mg[i] < lowm
              let lowm = mg[i]
            end
          end
        end
      end
    end
    let i = i + 1
  end
  let wc = ner + nef - nmat
  let mc = nev - nmat
  let wrong = wrong + wc
  let missing = missing + mc
  if c = 0
    let dl_a = dl
    let mg_a = mg
    let w_a = wc
    let m_a = mc
  end
  if c = 1
    let dl_b = dl
    let mg_b = mg
    let lat_b = lat
    let w_b = wc
    let m_b = mc
  end
  if c = 2
    let dl_c = dl
    let mg_c = mg
    let w_c = wc
    let m_c = mc
  end
  if c = 3
    let dl_d = dl
    let mg_d = mg
    let w_d = wc
    let m_d = mc
  end
  if c = 4
    let dl_e = dl
    let mg_e = mg
    let w_e = wc
    let m_e = mc
  end
  if c = 5
    let dl_f = dl
    let mg_f = mg
    let w_f = wc
    let m_f = mc
  end
  let c = c + 1
end
echo retimer: copy a (50 %, ENI timed changes and glitches): delays $&dl_a ns, margins $&mg_a ns, wrong $&w_a, missing $&m_a
echo retimer: copy b (50 %, ENI 200 / 150 / 100 / 50 ps before a fall): delays $&dl_b ns, margins $&mg_b ns, passed a fall late $&lat_b, wrong $&w_b, missing $&m_b
echo retimer: copy c (REF stopped high, then low): delays $&dl_c ns, margins $&mg_c ns, wrong $&w_c, missing $&m_c
echo retimer: copy d (the clear): delays $&dl_d ns, margins $&mg_d ns, wrong $&w_d, missing $&m_d
echo retimer: copy e (40 %): delays $&dl_e ns, margins $&mg_e ns, wrong $&w_e, missing $&m_e
echo retimer: copy f (60 %): delays $&dl_f ns, margins $&mg_f ns, wrong $&w_f, missing $&m_f
let f1 = dl_a[0]
let f2 = dl_a[1]
let f3 = dl_a[2]
let f4 = dl_a[3]
let f5 = dl_a[4]
if dl_a[5] < f5
  let f5 = dl_a[5]
end
let f6 = dl_b[0]
let f7 = 0
let i = 0
while i < 4
  if dl_b[2 * i] > f6
    let f6 = dl_b[2 * i]
  end
  if dl_b[2 * i] < 0
    let f6 = -1
  end
  let f7 = f7 + lat_b[2 * i]
  let i = i + 1
end
if dl_b[0] < 0
  let f6 = -1
end
let f8 = dl_c[1]
let f9 = dl_c[3]
let f10 = dl_d[1]
let f11 = dl_d[2]
if dl_d[3] > f10
  let f10 = dl_d[3]
end
if dl_d[5] > f10
  let f10 = dl_d[5]
end
if dl_d[1] < 0
  let f10 = -1
end
if dl_d[3] < 0
  let f10 = -1
end
if dl_d[5] < 0
  let f10 = -1
end
if dl_d[4] < f11
  let f11 = dl_d[4]
end
let f12 = vecmin(dl_e)
let f13 = vecmin(mg_e)
let f14 = vecmin(dl_f)
let f15 = vecmin(mg_f)
echo "rise_delay_ns = $&f1"
echo "fall_delay_ns = $&f2"
echo "early_delay_ns = $&f3"
echo "low_fall_delay_ns = $&f4"
echo "hold_delay_ns = $&f5"
echo "setup_delay_ns = $&f6"
echo "setup_late = $&f7"
echo "stop_high_delay_ns = $&f8"
echo "stop_low_delay_ns = $&f9"
echo "clear_delay_ns = $&f10"
echo "clear_release_delay_ns = $&f11"
echo "duty40_min_delay_ns = $&f12"
echo "duty40_low_margin_ns = $&f13"
echo "duty60_min_delay_ns = $&f14"
echo "duty60_low_margin_ns = $&f15"
echo "min_delay_ns = $&mind"
echo "max_delay_ns = $&maxd"
echo "low_margin_ns = $&lowm"
echo "wrong_changes = $&wrong"
echo "missing_changes = $&missing"
if wrong > 0
  echo "ERROR: retimer bench: $&wrong ENR changes outside the expected ones"
  let nerr = nerr + 1
end
if missing > 0
  echo "ERROR: retimer bench: $&missing expected ENR changes not found in their windows"
  let nerr = nerr + 1
end
if nerr > 0
  echo "ERROR: retimer bench: $&nerr failed checks"
  quit 1
end
.endc
.end
