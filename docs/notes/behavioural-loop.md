# The behavioural loop (development view) and what it taught the transistor plan

Run: `python3 benches/dev/swap.py --behav bias,ring,selcnt,prescaler,pfd,pump,lpf,sampler,outbuf
--corner tt --out build/dev/behav --param vctrl0=0.74` (all nine blocks behavioural, N = 10, 1.0 GHz).
Result of that run: realignment error -208 ps in the first compared cycle, decaying by about 0.7 a
cycle, then within +-10 ps (the XSPICE bridges' event timing, one 5 ps time step, sets that floor);
lock_error_ps 7.0, lock_spread_ps 12.3, spur_dbc -39.0 (behavioural view, no row reads it).

Failures on the way, each with its cause and fix:

1. **The pump ran away at once.** Cause: XSPICE digital nodes named `up`, `dn`, `sel`, `div` inside
   the behavioural subcircuits were the same nodes as the analog ports `UP`, `DN`, `SEL`, `DIV`
   (SPICE names are case-insensitive). Fix: digital nodes carry a `d` prefix.
2. **UP stayed on for a whole reference cycle after start.** Cause: the REF edge that starts the ring
   set the PFD's UP flop, and no DIV edge answered it. Fix: the PFD retimes EN by REF, so that edge
   only arms it (the transistor PFD needs the same).
3. **No realignment at start: the counter's phase was arbitrary, and a pure-capacitor loop without
   realignment is two integrators with no zero, so it rang.** Fix: while EN is low the counter holds
   SEL high, so the parked ring follows REF; the first OUT rising edge after EN rises (a REF edge)
   releases the counter and SEL, so the ring starts from a REF edge and the first compared edge is
   N ring periods later. The first half period is longer by the release delay, which gives the
   start a positive (DIV late) error. The bench raises EN 1 ns before the first REF edge.
4. **The loop settled with DIV 40 ps after REF.** Cause: DIV was made from the mux's FB input through
   an AND gate, so the PFD nulled the error one gate later than the mux. Fix: the ring's FB port is
   the ring node ahead of the mux's FB inverter, and DIV = NOR(FB, not SEL): the NOR's delay matches
   that inverter's, so DIV's edge is where the ring's own edge meets REF at the mux.
5. **The error alternated from cycle to cycle.** Cause: the first behavioural starved stage was a
   slow exponential node that never reached the rails, so each cycle remembered the last. Fix: a
   slewing internal node that swings rail to rail within a half period, then a fixed output stage.
6. **Early ring edges escaped realignment.** Cause: SEL fell about 100 ps after the ring's own edge,
   so a REF edge later than that found the mux already back on the ring. Fix: SEL falls 200 ps after
   OUT falls, which holds REF edges up to about 250 ps late (ring early) inside the window.
