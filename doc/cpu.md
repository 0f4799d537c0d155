# Simulation cost

The closed loop on transistors is the longest run of the project. Two decks run it at every
corner, both at N = 8 and 4.0 GHz and both started in LOCK from the model's settled band,
code, fraction and gains:

| bench | what it runs | reference cycles |
|---|---|---|
| loop | REF about 15 ps ahead of FB, until the mean of the last 20 errors is within 2 ps of the 20 before | 40, rerun with 60 if not settled |
| step | 5 cycles, then REF 100 ps earlier from then on, 60 cycles | 65 |

Each bench first runs the model's fit and settled state, then a start run of 2.5 ns with REF
held low, which gives FB's phase and the ring's period, and then the main run, which repeats
that start before REF's first edge. Neither deck stops and resumes, because a resumed run
aborted (see Design failures, section Closed-loop benches, release 0.2). Every figure below is from the schematic at
tt, with the development stand-in for the model's start state (band 6, code 112 and 6/16,
Kp 13, Ki 21, KQ0 13, from release 0.1's tuning run), since the fit and model were not in
the tree when these runs were made.

## Cost of a reference cycle

We measured the cost with a short deck of 8 reference cycles, changing one thing at a time.
The cost a cycle is the CPU time of the main run less that of the start run, over the cycles
simulated.

| deck | largest step | steps a cycle | CPU a step | CPU a cycle | run |
|---|---|---|---|---|---|
| release 0.1, 8 ns settling, probe run | 2 ps | 1,011 | 61 ms | 61.7 s | release 0.1 loop bench at tt, shared machine |
| presets from the model, 2.5 ns start | 2 ps | about 1,040 | 40 ms | 42.6 s | short deck, tt, 8 cycles |
| same | 3 ps | about 700 | 44 ms | 30.3 s | short deck, tt, 8 cycles |
| same | 5 ps | | | aborted at 3.1 ns | short deck, tt |

The 2 ps row of this release costs less a step than release 0.1's figure; the two were not
run side by side, so part of that difference may be the machine's load. The 3 ps step moves
the phase errors of the 8-cycle window by 0 to 2.9 ps against the 2 ps run, growing by
about 0.4 ps a cycle, because the ring runs 0.016 % slower at the finer step (FB period
2004.16 ps against 2004.48 ps in the two start runs). The start run costs 41 s at 3 ps.

Other changes removed whole runs: the tuning runs of three bands and the TDC step run gave
way to the model's fit, and the 11 ns probe with REF held low is gone.

## Whole decks

| run | cycles | CPU | figures |
|---|---|---|---|
| `signoff sim signoff/sadring.toml loop --corner tt`, first run | 40 | 24.6 minutes for the whole command, including under a minute of its stopped second run (start run 35.6 s) | not settled: the last 20 errors average 8.41 ps below the 20 before; errors from +10.8 ps at the first edge to -4.0 ps at the last, lock flag high from 36.6 ns on, worst of the last 20 errors 8.33 ps, mean -4.97 ps, 1.304 mW |

That run's first 20 errors still carry the start from 15 ps ahead, so the 40-cycle run could
not meet the settling rule, and the bench went on to its 60-cycle run, which was stopped
early to free the core for the step deck. The figures of the 40-cycle run were read from its waves with
the bench's own report step.

## Block benches

The ring and ldo rows run at 0 and 105 °C and at wire loads of 1 and 2 at each of the three
corners (12 runs), and the div and bias rows at 0 and 105 °C (6 runs). The table gives the
CPU time of one run of `signoff sim signoff/sadring.toml BENCH --corner CORNER --at temp=T
--at wire=W -j 1` on the schematic, as the user and system time of the command, measured
while the machine ran five to seven other simulations. Repeated runs of one deck differ by
about 10 %.

| bench | runs | CPU time a run | runs timed | all runs |
|---|---|---|---|---|
| ring | 12 | 130 to 162 s | all 12 | 30 minutes |
| div | 6 | 175 and 202 s | tt at 0 °C, ss at 105 °C | about 19 minutes |
| ldo | 12 | 1.5 s | tt at 0 °C and wire 1, ss at 105 °C and wire 2 | under 1 minute |
| bias | 6 | 24 s | tt at 0 °C, ss at 105 °C | about 2.5 minutes |

The ring bench is a single transient with a 3 ps largest step, 59 steps a cycle at the top of
band 7. Almost every step is taken at that limit, so the cost follows the length of the
schedule. A band step settles to 0.01 % within 0.75 ns and the start within 1.5 ns, and these
are now the settling times, while the code steps keep their 2 to 3 ns. With KLU as well, this
took the runs from 173 to 228 s (six conditions timed with the earlier deck) to the figures
above. Compared at tt (0 °C with wire 1, 105 °C with wire 2), ss (105 °C, wire 2) and ff
(0 °C with wire 1, 105 °C with wire 1 and 2), every band edge moved by 0.02 % or less at tt
and ss and by 0.07 % or less at ff, where the 4-cycle reading itself spreads by about 0.1 %
with the time step. The top of band 7 at ss moved by 0.04 %, because it is read while it
still rises by about 0.05 % a cycle. The least overlap moved by 0.03 points or less.

The div bench saves only the nodes it measures, which took 6 to 14 % off (203 and 215 s
before). Its 3 ps cap is needed at ff, where the kit's extracted CK driver stalls with longer
steps, and its ratio plan is what the div_fmax row checks, so it stays near 3 minutes. The
ldo and bias benches were already short, and both give the same figures to the last printed
digit.

## Against the plan

The plan budgets the loop deck at 25 minutes a corner. The deck at tt takes about twice that,
so the bench carries a 90-minute time-out. The ring, div, ldo and bias benches need about
52 CPU-minutes in all (table above), the tdc bench adds 12 runs of its own, and signoff starts
the three loop runs after them, in the order of the specification's rows. A whole `signoff
run` therefore takes about 85 to 90 minutes, well over CI's 30-minute aim. This figure is an
estimate from the runs above: no whole run of .ci/run was timed to its end for this release.
The plan allows each transistor deck 30 CPU-minutes a corner. At 30.3 s a cycle the loop
deck needs about 20 minutes for its 40 cycles and the step deck about 33 minutes for its 65,
plus the fit (planned at about 5 minutes) and the start run (41 s). So the step deck misses
the 30-minute aim at tt, and the loop deck misses it whenever it reruns with 60 cycles. The
PFD and TDC, which took 18 % and 46 % of the cost a step in release 0.1, are being
redesigned, and these figures must be measured again with the new blocks.

The block benches need about 230 CPU-minutes in all (release 0.1's figure), and CI's aim of
30 minutes on 8 cores is missed: the six closed-loop decks alone take about 160 CPU-minutes.
