# Measurement checks: inputs that read as figures

Each of these was a way for a wrong input to come out of the measurement code as a figure that
can pass its row; each is now a failure, with a test in tests/ that fails without the repair
(checked by taking the repair out once). No figure's definition and no bound changed.

## What failed, its cause and the fix

- Latency one output period off (ibrim.measure.realignment_displacements; the loop, agreement,
  wake and pfd benches). The replaced edge is the output edge nearest its REF edge plus the
  latency read on the parked start; a start whose first output edge is lost reads the latency
  one period late, and the edge read is then a free one: 25 ps of displacement a cycle read
  -25 / 9 = -2.78 ps and passed lock_error_ps. Fix: the same measure is read at the edges just
  before and just after the picked ones (in whole cycles) and must come out smaller there, and
  larger than 10 fs rms (measure._check_replaced_edge); otherwise ValueError. The capture runs
  (ibrim.realign.cycles) leave the check out: they place each cycle's REF edge at its own
  offset, out to the capture limits, where the memory in the first free period after a
  replaced edge exceeds the displacement (of the 165 capture-run records of the stored CI run
  below, 19 read more at a neighbouring edge than at the replaced ones and 26 have no
  neighbour in whole cycles).
- A negative, zero or non-finite mean power passed the power row (measure.mean_power_w: a
  supply taking power in, a swapped sign). Fix: ValueError unless the mean power is finite and
  above zero.
- A zero sideband read -inf dBc (measure.spur_levels, spur_dbc). Fix: a sideband at or below
  1e-10 of the carrier (-200 dBc, the DFT's rounding residue is ~1e-15), and a carrier that is
  not finite or at or below 1e-10 of the record's amplitude, raise ValueError.
- fit_white_flicker returned (0, 0) on an all-zero spectrum (ibrim.noise). Fix: it fails. The
  noise runs' frozen phases do meet all-zero spectra on good runs (3840 of 105840 device
  spectra in the stored runs: a device that the held nodes' sources cut off from a node), so
  the runs say so themselves (noise_runs.device_fit: (0, 0) for such a device, whose share the
  devices' read share has already weighed). The pump's share of the jitter estimate is
  combined in one place, noise_runs.pump_charge, which fails on a missing or extra state, a
  state that is not two finite numbers >= 0, a silent state, or a both-on time outside the
  cycle; an all-zero pump spectrum fails in pump_noise.

## What was run

- `python3 -m pytest -q tests` (the whole suite, green).
- `signoff sim signoff/ibrim.toml loop --corner tt -j 1` after the repairs (schematic, the drawn
  ring's extraction in place of its schematic): lock_error_ps 6.0283, lock_spread_ps 1.2821,
  spur_dbc -47.243, power_mw 2.0394, the figures of the CI run below.
- The checks against the stored waveforms of the clean-clone CI run of 7c369d5 (`bash .ci/run`;
  schematic, the drawn ring's extraction in place of its schematic): the loop bench's loop.txt
  at tt, ss and ff, the agreement bench's two step runs at each corner and the 57 pfd.txt of
  the pfd and model benches (mismatch samples and points) pass the latency check, and in all
  60 a latency one output period early or late raises. benches/loop_post.py run on the three
  loop.txt gives the figures that run printed (tt: lock_error_ps 6.0283, lock_spread_ps
  1.2821, spur_dbc -47.243, power_mw 2.0394; ss: 1.0499, 0.2943, -49.336, 1.9431; ff: 4.7163,
  1.1116, -44.820, 2.4862). The agreement bench's reading of the transistor's errors
  (transistor_errors, taken out of its main) gives the errors that run printed, at every
  corner.
- Not run: the model, agreement, wake, capture and pfd benches themselves after the repairs
  (their post-processing was run on the stored records only, as above), and the loop bench at
  ss and ff.
