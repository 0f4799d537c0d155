# Simulation cost

The closed loop on transistors is the longest run of the project. This page gives its size,
the measured cost of one ngspice time step, and the CPU time of the loop deck, so that the
benches can be planned against CI's aim of 30 minutes on 8 cores.

## The loop deck

| quantity | value | run |
|---|---|---|
| transistors in sadring_top | 2,087 | loop bench at tt, counted from the netlist it simulated |
| fins in sadring_top | 14,483 | same run |
| largest time step | 2 ps (125 points a DCO cycle) | loop bench |
| reference cycles simulated | 40 after the first REF edge, 89 ns in all | loop bench at tt |
| time steps | 45,059 | loop bench at tt, schematic |
| cost a time step | 61 ms of CPU (59 at ss, 61 at ff) | loop bench, schematic (CPU time of the run over its steps, three corners side by side) |
| CPU time of the loop deck | 46 minutes (2,760 s; 2,675 at ss, 2,766 at ff) | loop bench, schematic, sharing the machine with other runs |
| whole loop bench at tt | about 60 minutes | tuning run, TDC step, pre-run of 11 ns and the loop deck |

The transistor count is near the plan's 2,000. The fins are dominated by three parts that
are cheap to simulate: the regulator's pass device (2,400 fins), the ring's MOS-capacitor
loads and the TDC's wide stage inverters. The cost of a step splits roughly as the TDC 46 %,
the DAC 22 %, the PFD 18 % (the kit's flip-flops carry their extracted parasitics) and the
rest 14 %, measured by running the deck for 6 ns with each block replaced by a stub.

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

The specification's split stands in where a corner's deck would pass 30 minutes, and it is
the plan for the next release:

| run | what it gives | estimated CPU time a corner |
|---|---|---|
| settling run with behavioural oscillator and divider, fitted to their benches at the corner, transistor PFD, TDC, DAC and regulator | lock, static phase error | about 20 minutes |
| ten reference cycles on transistors alone, started in lock | the right count and a correction of the right sign | about 10 minutes |

The estimates scale the measured 61 ms a step by the share of the blocks that remain
transistors. Neither run is built yet.
