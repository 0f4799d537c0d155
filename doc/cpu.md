# Simulation cost

The closed loop on transistors is the longest run of the project. Two decks run it at every
corner, both at N = 8 and 4.0 GHz and both started in LOCK from the real-number model's
settled band, code, fraction, integral and gains:

| bench | what it runs | reference cycles |
|---|---|---|
| loop | REF about 15 ps ahead of FB, from the logic's entry to LOCK (fast integral armed); the figures are read at the first count of at least 40 where the mean of the last 20 errors is within 2 ps of the 20 before | 54 at tt, 50 at ss, 53 at ff |
| step | 3 cycles, then REF 100 ps earlier from then on, 40 cycles, against the model from the same first phase error through the same cycles | 43 |

The loop deck can't stop on the settling rule, and a run that ends unsettled fails lock, so
its length at each process is the settle count (44 at tt with the schematic kit cells; 40
at ss and 43 at ff in the clean-clone CI at 6ebdc08) with about ten cycles to spare. The
step deck needs two cycles before the step for the model's harness and one more to read the
error before it.

Before its deck, each bench needs the model's fit at its corner and its settled state. Every
bench runs the fit itself in its own run folder, two decks at a time. At ec2d346 it took
569 CPU-seconds in the model bench at ss (`signoff sim signoff/sadring.toml model --corner ss
-j 1`, beside other runs with a load of about 7 on 8 cores), against 844 before its decks were
shortened. A start run of 2.5 ns with REF held low then gives FB's
phase and the ring's period, so REF's first edge can be placed, and the main run repeats
that start before REF's first edge. The decks take their kit cells (the REF driver, the
logic's buffers and the divider's SYNC flip-flop) from the kit's schematic netlists, which
the bench converts into its run folder. The largest time step is 3 ps (83 points a DCO
cycle), and 2 ps at ff, where the divider's own front stage stalls Newton at 3 ps (the
design failure notes list what was tried).

## Cost of a reference cycle

| deck | largest step | CPU a step | CPU a cycle | run |
|---|---|---|---|---|
| release 0.1, kit flip-flops in the PFD | 2 ps | 61 ms | 61.7 s | release 0.1 loop bench at tt |
| loop, tt / ss / ff | 3 / 3 / 2 ps | 33 / 33 / 31 ms | 23.0 / 22.2 / 31.9 s | clean-clone CI of release 0.2 |
| step, tt / ss / ff | 3 / 3 / 2 ps | 34 / 34 / 32 ms | 23.0 / 23.0 / 32.3 s | same |

## CPU time a bench

Every figure is the bench's own CPU time in the clean-clone `.ci/run` of release 0.2 (8 cores,
all benches of the sign-off in parallel). A bench that ran its corner's fit carries it.

| bench | runs in CI | CPU a run | CPU in all |
|---|---|---|---|
| loop | tt, ss, ff | 26.7 min at tt, 25.8 min at ss, 36.9 min at ff; the deck alone 26.4, 25.5 and 36.7 | 89 minutes |
| step | tt, ss, ff | 31.1 min at tt, 31.1 min at ss and 41.8 min at ff, each with its corner's fit; the deck alone 26.1, 26.0 and 36.7 | 104 minutes |
| model | tt, ss, ff | about 3 minutes with the fit read | 9 minutes |
| mc | ss | 21.8 minutes (30 seeds) | 22 minutes |
| tdc, ring, div, bias, ldo | every condition | 3.5, 2.5, 3.2, 0.4 minutes and 2 seconds a run (release 0.2's block-bench measurements, not timed again in CI) | about 99 minutes |
| ripple | not in CI: `make ripple` runs its 12 conditions | 15.4 min at tt, 25 °C, wire 1 (922 s of ngspice analysis time, 73 804 points at 3 ps, 12.5 ms a point); 24.3 min at ff, 0 °C, wire 1 with 2 ps (1460 s, 110 693 points, 13.2 ms a point); 14.8 min at ss, 105 °C, wire 2 (886 s); `signoff sim` on the 20 nm ring with release 0.2's regulator | about 220 minutes, if the other conditions cost what tt and ff do, which is why it stays outside CI |
| rtl | once | about 3.5 minutes | 4 minutes |
| bringup | once | 9.4 CPU-seconds (8.9 s user and 0.5 s system, 5.8 s of wall time). Nearly all of it is the Verilator build at -j 2, and the simulation of 17 046 reference cycles takes 0.31 s. Measured with `signoff sim signoff/sadring.toml bringup --corner tt -j 1` at 8ee4f35 while other runs shared the machine (load about 3.5 on 8 cores), not in a clean-clone CI run | under 1 minute |
| flow | once (no corners); its layout fault only with --release | 22.3 minutes of wall time and 36.5 CPU-minutes on two cores (`signoff sim signoff/sadring.toml flow` at 47037e6, beside one other flow run on one core), 13.1 minutes of it in the detailed router | 37 minutes |
| faults | circuit fault (model at ss with its own fit), logic fault (rtl) and bias fault (bias at every condition) | 3.1 minutes of wall time for the first two, after the benches; the bias fault's six runs took 2.2 CPU-minutes under `signoff sim`, not yet timed in CI | about 12 minutes |

## Against the plan

The clean-clone `.ci/run` of release 1.0 at 6ebdc08 took 60 minutes 1 second on 8 cores (353
CPU-minutes of user time), at the 60-minute limit. Its spec phase took 3268 s and its faults
303 s. The loop and step decks were done after about 40 minutes. The flow bench started
only then, because signoff starts the runs in the order of the specification's rows and the
flow's rows come last, and it ran for about 15 minutes on two cores while the other six
cores stood idle.


In the clean-clone `.ci/run` of release 0.3 at 6c8b40a the loop decks took 1664, 1608 and
2206 CPU-seconds at tt, ss and ff (27.7, 26.8 and 36.8 minutes) and the step decks 1612,
1591 and 2165, about the same as release 0.2's, since the 20 nm ring's stacked units cost
about 8 % more a step at tt. Its first minutes shared the machine with a few short
operating-point runs. The rest of this section is release 0.2's.


The clean-clone `.ci/run` of release 0.2 took 45 minutes on 8 cores (319 CPU-minutes of user
time), within the 60-minute limit but not the 30-minute aim. Its critical path is the ff
step deck (42 CPU-minutes with the fit) followed by the faults. The decks at tt and ss stay
under the plan's 30 CPU-minutes a deck, and the ff decks, at 2 ps, take 37, which
signoff/pending lists.

The ripple bench runs both bands at once. Two regulators, rings and buffers, one in the
lowest band and one in the highest, share one bias and one DAC, because the DAC (about 500
devices at a fixed code) took about 73 % of every point in a 6 ns test of the deck that ran
one band after the other. So
the DAC drives two regulator inputs in this bench where the product has one, which at tt
raised VREF's ripple at 200 MHz by about 5 % and the deviation by about 4 % (failure notes of
the ripple bench). The run is
221 ns long, half the 440 ns of one band after the other, and a point costs 12.5 ms at tt
against 9.2 ms with one ring (the release 0.2 deck at 3 ps, on the earlier ring), so a run
costs about 68 % of the earlier one. The largest step stays at 3 ps, and 2 ps at ff, since
4 ps stalled at every try.

## Block benches and mc, release 1.0

Each block bench was timed again at the two extreme conditions of its row, one run at a
time with `/usr/bin/time -v signoff sim signoff/sadring.toml BENCH --corner C --at temp=T
--at wire=W -j 1` at 3e69d86, on a machine that other runs kept at a load of 6 to 8 on its
8 cores. The same deck timed twice under such load differed by up to 13 %, so these CPU
times run well above the release 0.2 figures above and compare only roughly with each other.

| bench | ss, 105 °C (wire 2) | ff, 0 °C (wire 1) | runs in CI |
|---|---|---|---|
| tdc | 527 s | 516 s | 12 |
| ring | 372 s | 444 s | 12 |
| div | 460 s | 442 s | 6 |
| ldo | 199 s | 248 s | 12 |
| bias | 48 s | 52 s | 6 |

At these rates the five benches would take about 4.7 CPU-hours over all their conditions,
and the ldo bench, at 3 to 4 minutes a run and not 2 seconds, is a sixth of it. The tdc,
div and ring runs are bound by their largest step over a simulated time that the stimulus
sets, and the ldo bench spends half its run in operating points, so none of them was
changed (failure notes of the block-bench run time, release 1.0).

The mc bench at ss ran at REF = 1 GHz for 2.1 minutes a seed under the same load and
stopped at its 40-minute limit after 19 seeds. At 1.54 GHz (0.65 ns) a seed simulates 6.24
ns instead of 9.6 and took 1.5 minutes, so 30 seeds take about 46 minutes on such a
machine. On the idle CI machine, where the 1 GHz bench took 21.8 minutes, that ratio gives
about 15 to 16 (estimated, not yet timed in CI). The bench's `minutes` of 40 is still short
for a machine as loaded as this one.
