# model_agreement, third attempt: the early end of the capture runs read finer

The row model_agreement (agreement.step_error_pct, at most 20 %) read 99.52 % at ff in the
clean-clone CI run of 7cf69cb, on the early step's whole response (signoff/pending gives the
rest; the first two attempts are in docs/notes/ring-redesign.md, section 8, and
docs/notes/model-loop-gain.md).

## What failed, and why

The 150 ps early step lands at about -150 ps at the mux. The capture runs' early grid (34 ps,
benches/capture_bench.py, grid_plan) read the ff early side as captured to -132.7 ps, with the
next point (-198.1 ps) lost: the limit lies somewhere in a 65 ps gap. The model takes every
cycle beyond its outermost captured point as lost (it does not extrapolate its curve), so it
lost the step's cycle (errors -150.1, then -176.0 and +174.1 ps) where the transistors
realigned it (-279.7, then +33.8 ps). At tt the step lands between the grid's points at -139.1
and -175.3 ps, where the measured next-edge shift jumps from -9.2 to +170.7 ps, and the model's
straight line between them gave the echo +62.0 ps against the transistors' +95.2 ps (the early
settling part 44.97 %).

## The fix tried: fill runs at the early end (realign_runs, fill_plan, _fill_run)

Where the early run ends in a loss, FILL_POINTS = 3 more short transients of ring and counter
(no PFD: the ring's own realignment, as the early and late runs) each place one point at a
quarter, a half and three quarters of the gap between the last captured and the first lost
offset: a start cycle, the point, and a buffer cycle at +30 ps, which holds the point's free
periods (the model's curve takes no point whose next-edge shift was not read) and whose garbling
marks the point lost, as in the early run. The points are aimed by the early run's first point's
placement (its measured offset less its aim).

What failed on the way (development runs of the agreement bench at ff, `signoff sim
signoff/ibrim.toml agreement --corner ff`, on the drawn ring's extraction, 21 Dec):

- Three points in one transient, each after a buffer cycle: the buffer after a point near the
  limit landed at +165 ps (aimed +30: the early replacement's echo), which carried the next point
  47 ps past its aim (aimed -151 ps, landed -198.5 ps), into the lost side again: one new point
  (-140.9 ps) in the 65 ps gap, and the figure unchanged.
- One point a run without a buffer cycle after it: the points landed at -152.7 and -180.1 ps
  (the third lost), captured, but their free periods lay past the record's end, so the model's
  curve of next-edge shifts still ended at -132.7 ps and its capture range with it: the figure
  unchanged (99.517 %).

With the buffer cycle (the committed form) the same run read the model's curve out to -152.7 ps
and the early step's whole response at 8.35 % (the model's step cycle -258.5 ps against the
transistors' -256.6 ps). That run is not a clean figure: it was started before the pump's second
cut was committed and read the loop bench's new trim presets with the old pump's netlist, so its
loop was not settled before the steps (1.02 mV, the bench's bound 0.5 mV) and the bench exited
with an error; its late settling read 59.8 % and its early settling 45.0 %. The row's figure is
the clean-clone CI run's (signoff/pending).

Cost: three runs of three cycles each, about 33 s of CPU a model point where the early side ends
in a loss (development runs of the model bench at tt and ff, N = 10, 21 Dec).

## The agreement measured again with the pump settled (22 Dec)

Since the pump's prep (docs/notes/pump-prep.md) the bench's runs start with the pump's ratio loop
settled (PEN high from the operating point), K1 = 10, and the loop offsets hold the start's move
(benches/agreement_bench.py, LOOP_OFFSET_V). The clean-clone CI run of 9d7e768 (`signoff run
signoff/ibrim.toml`, the drawn ring's extraction, the other cells as schematics) settles before
every step (VCTRL over the five cycles before it: 0.091 / 0.008 / 0.024 mV at tt / ss / ff,
bound 0.5 mV) and reads:

| corner | whole, late (%) | settling, late (%) | whole, early (%) | settling, early (%) | step_error_pct |
|---|---|---|---|---|---|
| tt | 5.67 | 6.25 | 7.52 | 31.78 | 31.78 |
| ss | 4.64 | 4.09 | 8.11 | 7.71 | 8.11 |
| ff | 9.59 | 26.93 | 3.68 | 21.70 | 26.93 |

What misses: the settling parts at tt (the early step) and ff (both steps); every whole response
is within 20 %, and the loop's own decay agrees (at tt the late step's errors from k + 6 on lie
within 0.7 ps of the model's). In the cycles k + 2 to k + 4 the model's echo of the step is larger
than the transistors': ff's late step reads -74.1, +1.9, -28.3 ps on the transistors from k + 1
against -88.6, +10.9, -36.0 in the model (rho 1.383, mu 0.023: its pole at 1 - rho - mu = -0.41
rings harder than the transistors do), and tt's early step, whose cycle (150 ps early at the mux, a displacement of -219 ps) lies near
the early limit of capture (-175 ps in the model), +9.1, +12.0, +9.6 against +17.0, +16.6, +13.1 ps. The model's curve about
the steps' own offsets (about -150 ps at tt, +150 ps at ff) sets that echo; reading it finer there is
not tried.
