# Simulation cost

The closed loop on transistors is the longest run of the project. Two decks run it at every
corner, both at N = 8 and 4.0 GHz and both started in LOCK from the real-number model's
settled band, code, fraction, integral and gains:

| bench | what it runs | reference cycles |
|---|---|---|
| loop | REF about 15 ps ahead of FB, from the logic's entry to LOCK (fast integral armed), until the mean of the last 20 errors is within 2 ps of the 20 before | 40, run again with 60 if not settled |
| step | 5 cycles, then REF 100 ps earlier from then on, 60 cycles, against the model from the same state | 65 |

Each bench first runs the model's fit (about 4 CPU-minutes) and settled state, then a start
run of 2.5 ns with REF held low, which gives only FB's phase and the ring's period so REF's
first edge can be placed, and then the main run, which repeats that start before REF's
first edge. The band, code and gains come from the model alone. The largest time step is
3 ps (83 points a DCO cycle), and 2 ps at ff, where the kit's extracted cells stall Newton
at 3 ps.

## Cost of a reference cycle

| deck | largest step | CPU a step | CPU a cycle | run |
|---|---|---|---|---|
| release 0.1, kit flip-flops in the PFD, 2 ps | 2 ps | 61 ms | 61.7 s | release 0.1 loop bench at tt |
| own PFD flip-flops, mutex sign, presets from the model | 3 ps | 42 ms | 29.0 s | step bench at tt (45,627 steps, 65 cycles) |
| same | 3 ps | 41 ms | 28.2 s | step bench at ss |
| same | 3 ps | 42 ms | 28.5 s | loop bench at ss (40 cycles) |

The PFD and TDC alone cost 12.8 CPU-seconds a cycle at ss in a short deck of 10 cycles at a
2 ps step, down from 17.1 with the kit's flip-flops.

## CPU time a bench, one corner

Every figure is the bench's own CPU time from a `signoff sim` run of this release's tree,
on a machine shared with other runs.

| bench | runs in CI | CPU a run | CPU in all |
|---|---|---|---|
| step | tt, ss, ff | 36 to 37 minutes at tt and ss (2,230 and 2,157 s) | about 115 minutes |
| loop | tt, ss, ff | 25.6 minutes at ss (settled in 40 cycles); at tt and ff the 40-cycle run did not settle, so a 60-cycle run follows (about 20 plus 30 CPU-minutes at tt, 40 percent more at ff) | about 150 minutes |
| mc | ss | 26 minutes (30 seeds) | 26 minutes |
| model | tt, ss, ff | 7.2 to 8.6 minutes | about 24 minutes |
| tdc | 12 conditions | 3.4 to 3.6 minutes | 46.5 minutes |
| ring | 12 conditions | 2.2 to 2.7 minutes | 29.6 minutes |
| div | 6 conditions | 2.9 to 3.4 minutes | about 20 minutes |
| bias | 6 conditions | 0.4 minutes | 2.4 minutes |
| ldo | 12 conditions | 2 seconds | under a minute |
| rtl | once | about 4 minutes | 4 minutes |

The block benches (tdc, ring, div, bias, ldo) take about 99 CPU-minutes in all. The step
deck misses the plan's 30 CPU-minutes a deck by 6 to 7 minutes, and the loop deck misses it
whenever its 40-cycle run has not settled and the 60-cycle run follows.

## Against the plan

The whole CI is about 450 CPU-minutes, and the longest bench, the loop at ff with its
60-cycle run, takes about 75 CPU-minutes, so CI misses its 30-minute aim. A clean-clone
`.ci/run` of this release was started but had not finished when this page was written, so
its minutes are not recorded here; .ci/run prints them as its last line.
