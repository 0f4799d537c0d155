# Simulation cost

The closed loop on transistors is the longest run of the project. Its decks run at N = 8
and 4.0 GHz, started in LOCK from the real-number model's settled band, code, fraction,
integral and gains:

| bench | what it runs | reference cycles |
|---|---|---|
| loop at ss | REF about 15 ps ahead of FB, from the logic's entry to LOCK (fast integral armed); the figures are read at the first count of at least 40 where the mean of the last 20 errors is within 2 ps of the 20 before | 50 |
| loop at tt and ff | the specification's split: the same start for ten cycles on transistors, which must show eight divider clocks in every FB period, the errors moving toward zero and the logic staying in LOCK, and the model's settling run from the same state and first error, judged by the same settling rule, with its lock flag held to the end of 120 cycles | 10 |
| step | 3 cycles, then REF 100 ps earlier from then on, 40 cycles, against the model from the same first phase error through the same cycles | 43 |

The whole run at ss can't stop on the settling rule, and a run that ends unsettled fails
lock, so its length is the settle count with cycles to spare: 46 in the clean-clone CI at
7ae8e6c and 47 at f3b8b9d, so ss keeps three cycles in hand. The specification lets its
two runs serve where the whole run would take over 30 minutes a corner; at tt and ff the
whole run's deck alone took 38.6 and 52.6 CPU-minutes in the clean-clone CI at f3b8b9d, and
no row judged there needs it (the power at tt comes from the ten-cycle run). `make demo`
still runs the whole run at tt (54 cycles). The step deck needs two cycles before the step
for the model's harness and one more to read the error before it.

Before its deck, each bench needs the model's fit at its corner and its settled state. Every
bench runs the fit itself in its own run folder, up to four decks at a time. In the clean-clone CI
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
| loop, tt / ss / ff | 3 / 3 / 2 ps | 55.6 / 54.6 / 50.6 ms | 39.2 / 38.4 / 52.7 s | clean-clone CI at ae7b2ea |
| step, tt / ss / ff | 3 / 3 / 2 ps | 57.5 / 54.9 / 52.7 ms | 40.9 / 38.8 / 55.3 s | same |
| loop, tt / ss / ff | 3 / 3 / 2 ps | 60.3 / 60.2 / 56.8 ms | 41.5 / 41.3 / 57.5 s | clean-clone CI at 7ae8e6c |
| step, tt / ss / ff | 3 / 3 / 2 ps | 62.8 / 62.5 / 56.0 ms | 43.4 / 43.0 / 57.0 s | same |
| loop, tt / ss / ff (ten cycles at tt and ff, whole at ss) | 3 / 3 / 2 ps | 73.2 / 70.4 / 67.5 ms | 51.4 / 48.2 / 69.5 s | clean-clone CI at af310a1, on a slower day |
| step, tt / ss / ff | 3 / 3 / 2 ps | 71.5 / 72.4 / 62.9 ms | 49.5 / 49.6 / 64.0 s | same |

The decks of 777e85f hold the same 2294 devices as release 0.2's, apart from the kit cells
now taken from the schematic netlists, and take about as many steps a cycle (about 700 at
3 ps). The machine of the 777e85f run takes about 1.5 times as long a step. An earlier
clean-clone run of the same decks at 4f43f87 on a machine of the same kind, stopped by a
restart of the machine before it ended, took 113 to 115 ms a step at tt and ss with the
same load of about 9 on 8 cores, so the CPU time of a deck varies by more than a factor of
two between machines that report the same kind.

## Where a step goes

A profile of the loop deck's 2.5 ns start run at tt (`perf record` on ngspice, 0.6 ns of
it, on the quiet machine after the ae7b2ea run) put 56 % of the time in the kit's compiled
BSIM-CMG evaluation (eval_0 of bsimcmg.osdi), 11 % in its matrix and right-hand-side loads
and 14 % in the power, logarithm and exponential functions that it calls, so about 80 %
is the device model itself. The same start run took 58 CPU-seconds alone and 48 to 57 each
with eight copies at once, so sharing the machine does not make a step dearer. Only fewer
devices, fewer steps or fewer Newton iterations save time.

## CPU time a bench

Every figure is from the clean-clone `.ci/run` at 2c08371 (8 cores, every bench of the
sign-off in parallel). The CPU time of each run was sampled from /proc by run folder with
doc/cpu_sample.py, and the loop, step, mc and model benches print their own totals. A bench's
time includes its own fit of the blocks.

| bench | runs in CI | CPU a run | CPU in all |
|---|---|---|---|
| loop | tt and ff (split), ss (whole) | 16.5 min at tt, 42.7 at ss, 20.2 at ff; the decks alone (start run included) 9.3, 35.7 and 12.9 | 79 minutes |
| step | tt, ss, ff | 38.9 min at tt, 37.8 at ss, 51.5 at ff; the deck alone 31.8, 30.6 and 44.5 | 128 minutes |
| model | tt, ss, ff | 8.3 min at tt, 13.1 at ss (with the random-jitter decks), 8.3 at ff, each with the lock sweep of 2,000 runs | 30 minutes |
| mc | ss | 33.0 min (30 seeds) | 33 minutes |
| tdc | every condition (12) | 6.1 to 6.7 min | 77 minutes |
| ring | every condition (12) | 4.8 to 5.7 min | 61 minutes |
| ldo | every condition (12) | 2.6 to 3.5 min | 37 minutes |
| div | every process and temperature (6) | 4.6 to 5.0 min | 29 minutes |
| bias | every process and temperature (6) | about 0.6 min | 4 minutes |
| rtl | once | 4.7 min | 5 minutes |
| bringup | once | 12 s | under 1 minute |
| flow | once (no corners), its layout fault only with --release | 107.8 min on two threads, with the workload's gate-level run | 108 minutes |
| faults | circuit fault (model at ss with its own fit), logic fault (rtl), bias fault (bias at every condition) | 10.2, 4.4 and 3.1 min | 18 minutes |

The runs sum to 608 CPU-minutes, and .ci/run's own count, with the set-up and the unit
tests, is 621.

**The flow grew with the logic.** The TRACK filter's period rows (failure notes, Setup of
TRACK's filter after the divider's restart) brought the logic from 21,449 to 22,885 cells
after synthesis, and the flow from 88.1 CPU-minutes in the CI at af310a1 to 107.8 here, 75
minutes of wall time from its first file to its last against 62. Run alone on two cores,
flow/run.sh took 90.6 CPU-minutes in the flow's own steps on the filter change alone and
95.8 on the logic of 0f0d638. The decks, unchanged, cost less than in the CI at af310a1,
whose day was a slow one (Earlier releases).

The ripple bench runs outside CI, as `make ripple`. Its twelve runs (tt and ss at 777e85f,
ff at 728af80, beside other runs on the same machine) took 698 to 773 CPU-seconds at tt and
ss, 1359 to 1401 s at ff, where its step is near 2 ps, and 1480 to 2568 s where its control
runs, 237 CPU-minutes in all (doc/ripple.md, Cost).

## Against the plan

The clean-clone `.ci/run` at 2c08371 took 84 minutes (5044 s) and 621 CPU-minutes (608
sampled) on 8 cores and ended SIGNOFF OPEN. The plan is 50 minutes, 350 CPU-minutes and at
most 30 CPU-minutes a run, with the flow within 30 minutes of wall time, and none of the four
is met on this machine:

| figure | plan | clean-clone CI at 2c08371 |
|---|---|---|
| minutes | 50 | 84 |
| CPU-minutes | 350 | 621 |
| longest run | 30 CPU-minutes | 107.8 (the flow), and six more runs above 30: the three step benches (37.8 to 51.5), the loop bench at ss (42.7) and mc (33.0) |
| flow | 30 minutes of wall time | 75 minutes from its first file to its last |

The spec phase took 4684 s with 28 of its 32 items passed and the other four listed open
(bandwidth, peaking, lock_time_phases and ripple_deviation), and the faults took 279 s with
all three caught. The step and loop benches are 208 of the 608 CPU-minutes, the block
benches 207 and the flow 108. The tdc,
div and ring benches are bound by their largest step over the time their stimulus needs
(failure notes of the block-bench run time), and no cut has been found in them. Largest
steps of 4 and 5 ps stall the decks at tt (failure notes, Sign-off time). With the ripple
bench in CI the run would add its 237 CPU-minutes, and its run at ff, 0 °C and wire 1 (43
CPU-minutes) would be another run over 30, which is why it stays outside. The rows the
plan's gap leaves open are deck_cpu, ci_time and ripple_cpu in signoff/pending.

## Earlier releases

The clean-clone `.ci/run` at af310a1 took 95 minutes (5688 s) and 699 CPU-minutes (684
sampled) and ended SIGNOFF OPEN with five items listed open, flow_setup among them. Its
loop benches took 22.5, 53.9 and 27.1 CPU-minutes at tt, ss and ff, its step benches 49.1,
49.9 and 61.1, mc 41.7 and the flow 88.1 (62 minutes of wall time). Against the CI at
f3b8b9d two changes cut the time there. The loop bench took the specification's split at tt
and ff, where its whole run had cost 46.0 and 60.5 CPU-minutes, and the fit ran up to four
decks at once, so the circuit fault's model bench at ss took 5 minutes against 12. The
machine ran slower that day. The tt loop bench's 2.5 ns start deck of the CI at f3b8b9d,
run alone, took 71.7 CPU-seconds against 49.4 in that CI, and a deck step cost 70 to 73 ms
at tt and ss against 59 to 60.

The clean-clone `.ci/run` at f3b8b9d took 102 minutes (6146 s) and 702 sampled CPU-minutes
and ended SIGNOFF FAIL on flow_setup, not yet listed open. Its loop benches, the whole run at
every corner, took 46.0, 42.5 and 60.5 CPU-minutes at tt, ss and ff, its step benches 39.4,
38.0 and 52.8, its fits 455 CPU-seconds each at 59 to 60 ms a deck step, and its flow 52
minutes of wall time (76.8 CPU-minutes); its faults took 711 s.

The clean-clone `.ci/run` at 7ae8e6c took 95 minutes and 673 CPU-minutes (662 sampled), its
loop benches 46.5, 43.3 and 61.7 CPU-minutes at tt, ss and ff and its step benches 40.3,
39.8 and 51.2, and its flow 51 minutes of wall time (74.3 CPU-minutes) for 21,394 cells,
30 of them in the detailed router.

The clean-clone `.ci/run` at ae7b2ea took 79 minutes and 560 CPU-minutes (549 sampled), its
loop benches 41.7, 38.3 and 53.2 CPU-minutes at tt, ss and ff and its step benches 35.8,
34.3 and 46.6, at 51 to 58 ms a step, and its flow 35 minutes of wall time (48.4
CPU-minutes) for 15,785 cells.

The clean-clone `.ci/run` at 777e85f took 76 minutes and 537 CPU-minutes (528 sampled), its
loop benches 39.2, 36.7 and 50.3 CPU-minutes at tt, ss and ff and its step benches 33.9,
33.3 and 43.4, at 46 to 52 ms a step. A second clean-clone run at 7c43242 read the same
figures in 91 minutes and 540 CPU-minutes while ripple runs shared the machine.

The clean-clone `.ci/run` of release 1.0 at 6ebdc08 took 60 minutes 1 second on 8 cores (353
CPU-minutes of user time). The loop and step decks were done after about 40 minutes, and
the flow bench started only then, because its rows came last, and ran for about 15 minutes
on two cores while the other six stood idle. The limits now list the flow's rows first.

In the clean-clone `.ci/run` of release 0.3 at 6c8b40a the loop decks took 1664, 1608 and
2206 CPU-seconds at tt, ss and ff (27.7, 26.8 and 36.8 minutes) and the step decks 1612,
1591 and 2165. The clean-clone `.ci/run` of release 0.2 took 45 minutes on 8 cores (319
CPU-minutes of user time), with 66-cycle loop decks and 63-cycle step decks. Its critical
path was the ff step deck (42 CPU-minutes with the fit) followed by the faults.
