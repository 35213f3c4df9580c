* ibrim pfd bench: open-loop points of the realignment (ring, select counter, PFD, pump with its
* bias, lpf, sampler), from which benches/pfd_post.py finds the static phase error after the trim
* search, one mismatch sample a run.
*
* Set-up: the ring (ibrim_ring, its drawn layout's extraction) runs at a VCTRL held by a source at
* the loop bench's operating point: its band and the VCTRL at which the loop settles (tt band 0010
* at 0.595 V, ss band 0000 at 0.777 V, ff band 0110 at 0.587 V, the loop bench's runs of 21 Dec;
* on the schematic with its wire-load estimates before 21 Dec 0.647, 0.834 and 0.636 V; until
* 20 Dec band 0011 at 0.72 V, 0000 at 0.70 V and 0111 at 0.67 V, bands of an earlier ring, where
* the pump's output also sat away from the loop's: at ss the closed loop then settled 28.6 ps off
* the trim that this bench found, at I = 101), with the select counter (ibrim_selcnt, ratio
* N1 N0 = 00: N = 6), the PFD (ibrim_pfd) on the counter's REFD and DIV, the pump (ibrim_pump at the loop bench's code: I = 010, Icp = 60 uA, at tt and ff, and
* I = 101, 120 uA, at ss, where the loop runs on band 0000: the logic's ICP_BAND0) fed by ibrim_bias, and
* the lpf (ibrim_lpf, ISO and PRE low) whose capacitor node is held at VCTRL's value by the
* source Vcap: the current through Vcap is the pump's net current into the loop capacitor. The
* sampler (ibrim_sampler) takes REFD and DIV as in ibrim_core. Wire loads between the blocks as in
* ibrim_core.
* N = 6, not the loop bench's 10: each reference cycle then lasts ~6 ns in place of ~10 ns, so
* that one run holds six realignments inside its CPU budget. The ring's frequency, band, edges
* and the PFD's, pump's and sampler's events are those of the 1.0 GHz loop; what changes is the
* time between events (the pump's net current after an event is down to a few tens of nA within
* ~3.5 ns, tt: ~0.02 fC, 0.3 ps, left in the next cycle).
*
* REF is placed cycle by cycle (stop, alter, resume): when the counter opens its window (SEL
* rises, ~0.4 period before the replaced edge) the deck reads the last two falls of OWN (the
* ring's replica of its own path into the mux), predicts the next one, and puts the REF edge
* there plus the displacement asked for, less the REF-to-REFM delay read on the launch edge: DIV -
* REFD lands within 1 to 3 ps of what was asked whatever the period (corner, mismatch). The
* displacement actually realised is measured by the post on OUT.
* Reference edges: 0 launches the parked ring (EN rises at 0.3 ns, REF at 2 ns); 1 is the
* warm-up (the ring's first periods after the launch still settle, so its point enters no fit):
* it is asked for -44 ps, and its DIV - REFD gives c, DIV - REFD at 0; 2 and 3 put DIV - REFD at
* +16 and -16 ps with T = 0 (the pump's charge line); the trim switches 2 ns after edge 3 to +15
* (edge 4) and 2 ns after edge 4 to -16 (edges 5, 6). EARLY of each edge (held, read at the next
* stop) and its DIV - REFD narrow the sampler's bracket, which starts at -+ 16 ps; edges 4 to 6
* sit at its middle (a bisection; with edge 1 near 0, four halvings: brackets of 1.8 to 3.4 ps in
* the runs so far, 8.1 ps where the decision lay beyond +16 ps). The run stops two ring
* periods after edge 6.
* A first transient (tran 1) measures the charge that the trim switching alone puts into Vcap,
* with the ring and PFD parked (EN low) and the pump on: the same two switches (0 -> +15,
* +15 -> -16), so that the post can take it out of the cycles that hold a switch.
* Time step: trap, at most 20 ps, trtol = 2 (the truncation-error control then refines the edges);
* compared with 5 ps and 1 ps runs in docs/notes/sampler-and-pfd-bench.md. CPU (one thread):
* the transients take 81 to 88 s at tt, 68 to 71 s at ss, 87 to 92 s at ff (two mismatch samples
* each); a whole tt run with signoff's start-up and the post about 95 s.
* The waveforms go to pfd_trim.txt (tran 1) and pfd.txt (tran 2) in the run folder.
* The operating point is in named parameters, set by corner below (the model bench's trim run
* sets its own through ibrim.deck.set_params): vc, VCTRL (V); vb3 .. vb0, the band bits, and
* vi2 .. vi0, the pump code, each 0 or 1 (the source is that fraction of vdd).
.param ss_c={vdd < 1.17 ? 1 : 0} ff_c={vdd > 1.23 ? 1 : 0}
.param vc={0.595 + 0.182*ss_c - 0.008*ff_c}
.param vb3=0 vb2={ff_c} vb1={1 - ss_c} vb0=0
.param vi2={ss_c} vi1={1 - ss_c} vi0={ss_c}
Vdd vdd 0 {vdd}
Vref ref_src 0 pwl(0 0 1 0)
Rref ref_src ref 50
VB3 b3 0 {vb3*vdd}
VB2 b2 0 {vb2*vdd}
VB1 b1 0 {vb1*vdd}
VB0 b0 0 {vb0*vdd}
VN1 n1 0 0
VN0 n0 0 0
VI2 i2 0 {vi2*vdd}
VI1 i1 0 {vi1*vdd}
VI0 i0 0 {vi0*vdd}
VT4 t4 0 pwl(0 0 1 0)
VT3 t3 0 pwl(0 0 1 0)
VT2 t2 0 pwl(0 0 1 0)
VT1 t1 0 pwl(0 0 1 0)
VT0 t0 0 pwl(0 0 1 0)
VEN en 0 pwl(0 0 1 0)
VPEN pen 0 {vdd}
Vvc vctrl 0 {vc}
Vcap vcap 0 {vc}
xring vdd 0 vctrl ref sel en b3 b2 b1 b0 out fb own refm ibrim_ring
* the retimer's RSTN (the chip's reset; the retimer's ENR is unused here): low at the operating
* point, high from 0.15 ns on, through 50 ohm
VRSTN rstn_src 0 pwl(0 0 0.1n 0 0.15n {vdd})
Rrstn rstn_src rstn 50
xselcnt vdd 0 out fb n1 n0 en sel div own refm refd 0 ref en enr_unused rstn ibrim_selcnt
xpfd vdd 0 refd div en up upb dn dnb ibrim_pfd
xbias vdd 0 ibias ibrim_bias
xpump vdd 0 up upb dn dnb ibias i2 i1 i0 t4 t3 t2 t1 t0 pen cp ibrim_pump
xlpf vdd 0 cp vcap 0 0 ibrim_lpf
xsamp vdd 0 refd div early ibrim_sampler
* loads and wire estimates as in ibrim_core (OUT: the counter, prescaler and buffer inputs)
Cout out 0 10f
Cearly early 0 10f
Cw_fb fb 0 2f
Cw_sel sel 0 3f
Cw_div div 0 4f
Cw_refd refd 0 4f
Cw_own own 0 2f
Cw_refm refm 0 2f
Cw_up up 0 2f
Cw_upb upb 0 2f
Cw_dn dn 0 2f
Cw_dnb dnb 0 2f
Cw_cp cp 0 5f
Cw_ibias ibias 0 5f
* the parked ring's and the counter's dynamic nodes have no DC path with EN low (see loop.sp)
.options rshunt=1e12 klu trtol=2
.control
let vh = 0.5 * @vdd[dc]
let v1 = 2 * vh
* the run's variables live in the constant plot, so both transients see them
let nrat = 6
* REF edge times (edge 0 launches the ring; the others are placed as the run goes)
let r = vector(8) * 0
let r[0] = 2n
let j = 1
while j < 8
  let r[j] = 1 + j
  let j = j + 1
end
* the trim code of the cycle that ends with each REF edge (switched 2 ns after the edge before)
let tc = vector(8) * 0
let tc[4] = 15
let tc[5] = -16
let tc[6] = -16
let tl = 1n
let lr = 0
let lo = 0
let hi = 0
let cest = 0
let dnext = 0
let pw = vector(32) * 0
let k = 1
* --- tran 1: the trim switches alone (ring and PFD parked, pump on)
alter @vt4[pwl] = [ 0 0 10.1n 0 10.15n $&v1 1 $&v1 ]
alter @vt3[pwl] = [ 0 0 1n 0 1.05n $&v1 10.1n $&v1 10.15n 0 1 0 ]
alter @vt2[pwl] = [ 0 0 1n 0 1.05n $&v1 10.1n $&v1 10.15n 0 1 0 ]
alter @vt1[pwl] = [ 0 0 1n 0 1.05n $&v1 10.1n $&v1 10.15n 0 1 0 ]
alter @vt0[pwl] = [ 0 0 1n 0 1.05n $&v1 10.1n $&v1 10.15n 0 1 0 ]
tran 1p 19.3n 0 100p
wrdata pfd_trim.txt i(vcap) v(t4) v(t3)
destroy all
* --- tran 2: the realignments
alter @vt4[pwl] = [ 0 0 1 0 ]
alter @vt3[pwl] = [ 0 0 1 0 ]
alter @vt2[pwl] = [ 0 0 1 0 ]
alter @vt1[pwl] = [ 0 0 1 0 ]
alter @vt0[pwl] = [ 0 0 1 0 ]
alter @ven[pwl] = [ 0 0 0.3n 0 0.35n $&v1 1 $&v1 ]
alter @vref[pwl] = [ 0 0 2n 0 2.05n $&v1 5n $&v1 5.05n 0 1 0 ]
while k < 7
  * --- stop 1, three periods after REF edge k-1: its decision is held on EARLY by then
  let ts1 = r[k-1] + 3 * tl
  stop when time > $&ts1
  if k = 1
    tran 1p 80n 0 20p
  else
    resume
  end
  delete all
  * --- stop 2, when the counter opens its window (SEL rises, ~0.4 period before the replaced
  * own edge): the last fall of OWN is the ring's own edge before the replaced one
  stop when v(sel) > $&vh
  resume
  delete all
  let ts1 = r[k-1] + 3 * tl
  if k = 1
    meas tran trf when v(ref)=$&vh rise=1
    meas tran trm when v(refm)=$&vh fall=1
    let lr = trm - trf
  end
  if k > 1
    meas tran ek find v(early) at=$&ts1
    * DIV - REFD of REF edge k-1 (its REFD edge and the DIV edge after it)
    let tq0 = r[k-1] - 0.5n
    meas tran tdv when v(div)=$&vh rise=1 from=$&tq0
    meas tran trd when v(refd)=$&vh rise=1 from=$&tq0
    let dl = tdv - trd
    * the search of the sampler's decision in DIV - REFD: EARLY high means the decision lies
    * above this edge's DIV - REFD; it starts from -+ 16 ps
    if k = 2
      let cest = dl + dnext
      let lo = -16p
      let hi = 16p
    end
    if ek > vh
      if dl > lo
        let lo = dl
      end
      if hi <= lo
        let hi = lo + 16p
      end
    else
      if dl < hi
        let hi = dl
      end
      if hi <= lo
        let lo = hi - 16p
      end
    end
  end
  meas tran tow1 when v(own)=$&vh fall=last
  let tto = tow1 - 0.3*tl
  meas tran tow0 when v(own)=$&vh fall=last to=$&tto
  let tl = tow1 - tow0
  let town = tow1 + tl
  * the displacement asked of this edge: DIV - REFD moves by -1 ps per ps of it, from c (DIV -
  * REFD at 0, read on the warm-up): -44 ps for the warm-up (c at tt, so that its decision falls
  * near the middle of the search), then DIV - REFD = +16 ps, -16 ps, then the middle of the
  * sampler's bracket
  if k = 1
    let dnext = -44p
  end
  if k = 2
    let dnext = cest - 16p
  end
  if k = 3
    let dnext = cest + 16p
  end
  if k > 3
    let dnext = cest - (lo + hi) / 2
  end
  let r[k] = town + dnext - lr
  * the REF PWL, every pulse placed so far: 50 ps rise, high for 3 ns (half the cycle)
  let pw = vector(8*k + 10) * 0
  let j = 0
  while j <= k
    let pw[8*j] = r[j]
    let pw[8*j+2] = r[j] + 50p
    let pw[8*j+3] = v1
    let pw[8*j+4] = r[j] + 3n
    let pw[8*j+5] = v1
    let pw[8*j+6] = r[j] + 3.05n
    let j = j + 1
  end
  let pw[8*j] = 1
  let pw[8*j+1] = 0
  alter @vref[pwl] = pw
  * the trim code of the next cycle, switched 2 ns after this REF edge
  if k < 6
    if tc[k+1] ne tc[k]
      let uc = tc[k+1]
      if uc < 0
        let uc = uc + 32
      end
      let cold = tc[k]
      if cold < 0
        let cold = cold + 32
      end
      let tsw = r[k] + 2n
      let tsw2 = tsw + 50p
      let bi = 0
      while bi < 5
        let vnew = v1 * (uc - 2*floor(uc/2))
        let vold = v1 * (cold - 2*floor(cold/2))
        let uc = floor(uc/2)
        let cold = floor(cold/2)
        if bi = 0
          alter @vt0[pwl] = [ 0 $&vold $&tsw $&vold $&tsw2 $&vnew 1 $&vnew ]
        end
        if bi = 1
          alter @vt1[pwl] = [ 0 $&vold $&tsw $&vold $&tsw2 $&vnew 1 $&vnew ]
        end
        if bi = 2
          alter @vt2[pwl] = [ 0 $&vold $&tsw $&vold $&tsw2 $&vnew 1 $&vnew ]
        end
        if bi = 3
          alter @vt3[pwl] = [ 0 $&vold $&tsw $&vold $&tsw2 $&vnew 1 $&vnew ]
        end
        if bi = 4
          alter @vt4[pwl] = [ 0 $&vold $&tsw $&vold $&tsw2 $&vnew 1 $&vnew ]
        end
        let bi = bi + 1
      end
    end
  end
  let rk = r[k]
  echo "pfd cycle $&k: period $&tl REF edge $&rk asked $&dnext (sampler between DIV - REFD $&lo and $&hi, c $&cest)"
  let k = k + 1
end
* two ring periods after the last REF edge: its own output edge and the one after it (0.2 ns more
* than 1.8 ns at 1 GHz; at 600 MHz the output edge of the replacement comes 0.94 ns after REF)
let tc_stop = r[6] + 2 * tl
stop when time > $&tc_stop
resume
delete all
wrdata pfd.txt v(ref) v(refd) v(div) v(out) v(early) i(vcap) v(t4) v(t3) v(t2) v(t1) v(t0)
rusage totiter traniter tranpoints trantime
quit
.endc
.end
