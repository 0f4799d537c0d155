# Simulation cost

The closed loop on transistors is the longest run of the project. Two decks run it at every
corner, both at N = 8 and 4.0 GHz and both started in LOCK from the real-number model's
settled band, code, fraction, integral and gains:

| bench | what it runs | reference cycles |
|---|---|---|
| loop | REF about 15 ps ahead of FB, from the logic's entry to LOCK (fast integral armed); the figures are read at the first count of at least 40 where the mean of the last 20 errors is within 2 ps of the 20 before | 54 at tt, 50 at ss, 53 at ff |
| step | 3 cycles, then REF 100 ps earlier from then on, 40 cycles, against the model from the same first phase error through the same cycles | 43 |

The loop deck can't stop on the settling rule, and a run that ends unsettled fails lock, so
its length at each process is the settle count with about ten cycles to spare. The
clean-clone CI at 777e85f, with the kit's schematic cells in the decks, settled after 45, 40
and 45 cycles at tt, ss and ff, so ff keeps eight cycles in hand. The step deck needs two
cycles before the step for the model's harness and one more to read the error before it.

Before its deck, each bench needs the model's fit at its corner and its settled state. Every
bench runs the fit itself in its own run folder, two decks at a time. In the clean-clone CI
at 777e85f the fit took 356 to 390 CPU-seconds a bench (the TDC and ring decks about 120 to
140 s each). A start run of 2.5 ns with REF held low then gives FB's phase and the ring's
period, so REF's first edge can be placed, and the main run repeats that start before REF's
first edge. It took 43 to 62 CPU-seconds. The decks take their kit cells (the REF driver,
the logic's buffers and the divider's SYNC flip-flop) from the kit's schematic netlists,
which the bench converts into its run folder. The largest time step is 3 ps (83 points a DCO
cycle), and 2 ps at ff, where the divider's own front stage stalls Newton at 3 ps (the
design failure notes list what was tried).

## Cost of a reference cycle

| deck | largest step | CPU a step | CPU a cycle | run |
|---|---|---|---|---|
| release 0.1, kit flip-flops in the PFD | 2 ps | 61 ms | 61.7 s | release 0.1 loop bench at tt |
| loop, tt / ss / ff | 3 / 3 / 2 ps | 33 / 33 / 31 ms | 23.0 / 22.2 / 31.9 s | clean-clone CI of release 0.2 |
| step, tt / ss / ff | 3 / 3 / 2 ps | 34 / 34 / 32 ms | 23.0 / 23.0 / 32.3 s | same |
| loop, tt / ss / ff | 3 / 3 / 2 ps | 50.2 / 50.0 / 46.0 ms | 34.6 / 34.3 / 46.9 s | clean-clone CI at 777e85f |
| step, tt / ss / ff | 3 / 3 / 2 ps | 51.7 / 51.1 / 46.9 ms | 35.7 / 35.1 / 47.7 s | same |

The decks of 777e85f hold the same 2294 devices as release 0.2's, apart from the kit cells
now taken from the schematic netlists, and take about as many steps a cycle (about 700 at
3 ps). The machine of the 777e85f run takes about 1.5 times as long a step. An earlier
clean-clone run of the same decks at 4f43f87 on a machine of the same kind, stopped by a
restart of the machine before it ended, took 113 to 115 ms a step at tt and ss with the
same load of about 9 on 8 cores, so the CPU time of a deck varies by more than a factor of
two between machines that report the same kind.

## CPU time a bench

Every figure is from the clean-clone `.ci/run` at 777e85f (8 cores, every bench of the
sign-off in parallel, a load of about 9 while the long runs shared the machine). The CPU
time of each run was sampled from /proc by run folder with doc/cpu_sample.py. The loop,
step, mc and model benches print their own totals, which the table gives, and these lie
0.6 to 1.6 % above the sampled figures for the decks and mc. A bench's time includes its own
fit of the blocks.

| bench | runs in CI | CPU a run | CPU in all |
|---|---|---|---|
| loop | tt, ss, ff | 39.2 min at tt, 36.7 at ss, 50.3 at ff; the deck alone 32.6, 30.0 and 43.4 | 125 minutes |
| step | tt, ss, ff | 33.9 min at tt, 33.3 at ss, 43.4 at ff; the deck alone 27.2, 26.6 and 36.3 | 110 minutes |
| model | tt, ss, ff | 6.6 min at tt, 11.0 at ss (with the random-jitter decks), 6.8 at ff | 22 minutes |
| mc | ss | 29.0 min (30 seeds) | 29 minutes |
| tdc | every condition (12) | 5.6 to 6.1 min | 69 minutes |
| ring | every condition (12) | 3.9 to 4.4 min | 49 minutes |
| ldo | every condition (12) | 2.0 to 3.0 min | 29 minutes |
| div | every process and temperature (6) | 4.3 to 4.8 min | 27 minutes |
| bias | every process and temperature (6) | 35 to 38 s | 4 minutes |
| rtl | once | 4.3 min | 4 minutes |
| bringup | once | 8 s | under 1 minute |
| flow | once (no corners), its layout fault only with --release | 43.9 min on two threads, 31.3 minutes of wall time | 44 minutes |
| faults | circuit fault (model at ss with its own fit), logic fault (rtl), bias fault (bias at every condition) | 9.1, 4.1 and 2.9 min | 16 minutes |

The runs sum to 528 CPU-minutes. The 537 that .ci/run printed also hold the set-up, the unit
tests and the short processes that ended between two samples.

The ripple bench runs outside CI, as `make ripple`. Its twelve runs (tt and ss at 777e85f,
ff at 728af80, beside other runs on the same machine) took 698 to 773 CPU-seconds at tt and
ss, 1359 to 1401 s at ff, where its step is near 2 ps, and 1480 to 2568 s where its control
runs, 237 CPU-minutes in all (doc/ripple.md, Cost).

## Against the plan

The clean-clone `.ci/run` at 777e85f took 76 minutes and 537 CPU-minutes on 8 cores. The
plan is 50 minutes, 350 CPU-minutes and at most 30 CPU-minutes a run, with the flow
within 30 minutes of wall time, and none of the four is met on this machine:

| figure | plan | clean-clone CI at 777e85f |
|---|---|---|
| minutes | 50 | 76 |
| CPU-minutes | 350 | 537 |
| longest run | 30 CPU-minutes | 50.3 (the loop bench at ff), and six more runs above 30 |
| flow | 30 minutes of wall time | 31.3 minutes (43.9 CPU-minutes) |

The run ended SIGNOFF OPEN. The spec phase took 4057 s with 27 of its 30 items passed and
the three others listed open, and the faults took 422 s with all three caught. The flow,
the mc bench and the six loop and step benches all started at once. The loop bench at ff
ended last of them, 53 minutes in, and the block benches ran in the cores that the shorter
runs freed from 34 minutes in. The logic's bench started only 64 minutes in, because
signoff starts the runs in the order of the rows and its rows come after every block
bench's.

A second clean-clone `.ci/run`, at 7c43242, differed from 777e85f only in documents and in
the ripple bench, which CI runs only through its unit tests. It also ended SIGNOFF OPEN with
the same items and every figure the same, in 91 minutes and 540 CPU-minutes. Four ripple
runs and the plots' noise decks shared the machine for most of it, so its times are not
used above.

The loop and step decks are 235 of the 528 CPU-minutes and the block benches 178. A deck
spends about 90 % of its time in device evaluation, and all 2294 devices are evaluated at
every step, the TDC's 1193 among them. At the 33 ms a step of the release 0.2 machine, if
every run scaled alike, the whole run would take about 350 CPU-minutes and the ff loop
about 33, so even there the longest run would need a cut in the decks' devices or steps.
The tdc, div and ring benches are bound by their largest step over the time their stimulus
needs (failure notes of the block-bench run time), and no cut has been found in them.

With the ripple bench in CI the run would add its 237 CPU-minutes, and its run at ff, 0 °C
and wire 1 (43 CPU-minutes) would be another run over 30, which is why it stays outside.
The rows the plan's gap leaves open are deck_cpu, ci_time and ripple_cpu in
signoff/pending.

## Earlier releases

The clean-clone `.ci/run` of release 1.0 at 6ebdc08 took 60 minutes 1 second on 8 cores (353
CPU-minutes of user time). The loop and step decks were done after about 40 minutes, and
the flow bench started only then, because its rows came last, and ran for about 15 minutes
on two cores while the other six stood idle. The limits now list the flow's rows first.

In the clean-clone `.ci/run` of release 0.3 at 6c8b40a the loop decks took 1664, 1608 and
2206 CPU-seconds at tt, ss and ff (27.7, 26.8 and 36.8 minutes) and the step decks 1612,
1591 and 2165. The clean-clone `.ci/run` of release 0.2 took 45 minutes on 8 cores (319
CPU-minutes of user time), with 66-cycle loop decks and 63-cycle step decks. Its critical
path was the ff step deck (42 CPU-minutes with the fit) followed by the faults.
