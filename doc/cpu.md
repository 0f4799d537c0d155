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

## Against the plan

The plan budgets the loop deck at 25 minutes a corner. The deck at tt takes about twice that,
so the bench carries a 90-minute time-out. The block benches need about 230 CPU-minutes in
all (ring 12 runs of about 6 minutes, tdc 12 of about 8, div 6 of 5, ldo 12 of 2, bias 6 of
2), about 30 minutes on 8 cores, and signoff starts the three loop runs after them, in the
order of the specification's rows. A whole `signoff run` therefore takes about 85 to 90
minutes, well over CI's 30-minute aim. This figure is an estimate from the runs above: no
whole run of .ci/run was timed to its end for this release.

The specification's split stands in where a corner's deck would pass 30 minutes, and it is
the plan for the next release:

| run | what it gives | estimated CPU time a corner |
|---|---|---|
| settling run with behavioural oscillator and divider, fitted to their benches at the corner, transistor PFD, TDC, DAC and regulator | lock, static phase error | about 20 minutes |
| ten reference cycles on transistors alone, started in lock | the right count and a correction of the right sign | about 10 minutes |

The estimates scale the measured 61 ms a step by the share of the blocks that remain
transistors. Neither run is built yet.
