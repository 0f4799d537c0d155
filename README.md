# sadring

sadring is a 2.0 to 4.0 GHz all-digital PLL for the fabric clock of a network-on-chip
switch die, on ASAP7 predictive FinFET models at 0.7 V ±5 % and 0 to 105 °C. A 500 MHz
reference and an integer ratio N = 4 to 8 give 2.0 to 4.0 GHz in 500 MHz steps. The ring
oscillator runs from its own low-dropout regulator, so the switching router logic around it
moves the clock as little as possible. Acquisition uses three states (band search,
tracking and phase fixing) before a plain proportional-integral loop takes over.

```
REF ──┬───────────────────────────────────────────────────────────────┐
      │  ┌─────┐ START,STOP ┌─────┐ Q[55:0],SGN ┌────────────┐ D[7:0] ┌─────┐ VREF ┌─────┐ VREG
      └─►│ PFD ├───────────►│ TDC ├────────────►│ logic (SV) ├───────►│ DAC ├─────►│ LDO ├────┐
   FB ──►│     ├─UP,DN,UPD──────────────────────►│ on ~REF    │        └──▲──┘      └──▲──┘    ▼
      │  └─────┘                                 │            │ B[7:0]    │VREFL,H    │NB  ┌─────┐
      │  ┌─────┐  CKDIV  ┌─────────────┐         │            ├───────────┼───────────┼───►│ DCO │
      └──┤ DIV │◄────────┤ BUF         │◄──┐     │            │ P, SYNC   │  ┌────────┴─┐  └──┬──┘
         │3..9 │◄─SYNC,P─┤ CKOUT ──────┼──►│     └────────────┘           └──┤ bias     │     │
         └─────┘         └─────────────┘   └──────────────────────────────── OUT ◄─────┴─────┘
```

## Results

Release 1.0 adds the logic's layout through the kit's stock OpenROAD flow, a C bring-up
library run against the model, and the datasheet (doc/datasheet.md). The ring runs on 20 nm
devices only, its top code sits at 0.51 V at ss 105 °C so both regulators keep 100 mV of
headroom through a 50 mV droop, and the regulator and the VREF path cancel their own supply
currents. Nothing analog is drawn, so no figure comes from an extracted layout. Transistor
figures are schematic simulations in ngspice with estimated wire loads. Model figures come
from the real-number SystemVerilog model (model/, under Verilator) with the parameters that
its bench fits at that corner. Each figure names its bench. They come from the clean-clone
`.ci/run` at 2c08371 (`signoff run signoff/sadring.toml`: loop, step and model at tt, ss
and ff, mc at ss, the block benches at every corner and condition, the logic's bench, the
flow and the bring-up bench), in which every bench fitted the blocks itself and the decks
took their kit cells from the kit's schematic netlists. The loop bench runs the whole
transistor loop at ss, and at tt and ff the specification's split: ten cycles on
transistors started in lock, and the model's settling run from the same state. The ripple row comes from
`make ripple` outside CI (tt and ss at 777e85f, ff at 728af80, whose bench runs ff near
2 ps).

| figure | limit | result | source, bench |
|---|---|---|---|
| whole loop locks (lock_typical, lock_all_corners) | locked at every corner | locked at tt, ss and ff. At ss the whole run settled after 47 of 50 cycles, worst error of the 20 cycles before settling 12.1 ps and 1.2 ps after. At tt and ff the ten cycles on transistors held eight divider clocks in every FB period and the LOCK state, and took the error from 9.41 to 5.26 ps and from 11.50 to 0.64 ps (-1.60 and -1.43 ps a cycle over the last five); the model's settling run settled after 52 and 49 cycles and held its lock flag to the end of 120 | schematic, loop (tt and ff: schematic ten-cycle run and model settling run) |
| static phase error | 20 ps at ss | -8.05 ps at ss (the whole run is at ss only) | schematic, loop |
| static phase error with mismatch, offset plus 3 sigma | 20 ps at ss | 6.29 ps (mean +0.91 ps, sigma 1.79 ps, 30 seeds) | schematic, mc at ss |
| model against transistors, 100 ps phase step | 20 % | 5.42 % at tt, 12.98 % at ss, 11.90 % at ff, the largest difference over the 40 cycles after the step | schematic and model, step |
| power of the blocks at 4.0 GHz | 28 mW | 1.234 mW at tt, over the last 8 of the ten cycles (1.19 mW at ss over the whole run's last 20, 1.40 mW at ff over the ten-cycle run's last 8) | schematic, loop |
| model divider's restarts against the transistor divider's | 0 | 0 of 12 at tt, ss and ff, within 1 ps | schematic and model, model |
| lock time, worst of N = 4..8 and 8 start phases | 150 cycles | 141 at tt, 142 at ss, 146 at ff | model |
| lock time, worst of N = 4..8 and 400 start phases 5 ps apart | 150 cycles | 146 at tt, 156 at ss (not met), 158 at ff (not met) | model |
| closed-loop bandwidth, every ratio | 15 to 25 MHz | 16.3 to 20.9 MHz at tt, 14.8 to 25.6 MHz at ss (not met), 17.6 to 22.1 MHz at ff | model |
| peaking, every ratio | 1.5 dB | 1.54 dB at tt (not met), 1.46 dB at ss, 1.22 dB at ff | model |
| droop recovery | 30 cycles | 0 at every corner (the lock flag stays up) | model |
| supply-induced jitter | 10 ps | 7.60 ps at tt, 7.30 ps at ss, 7.76 ps at ff | model |
| supply-induced jitter, stretch | 5 ps | 7.30 to 7.76 ps (not met) | model |
| random jitter, an estimate | 5 ps at ss | 3.49 ps at ss (run at ss only) | model with .noise and the ring's impulse sensitivity |
| lowest frequency, band 0 at code 0 | 2.0 GHz or less | 1.891 GHz worst (ff, 105 °C, wire 2) | schematic, ring |
| highest frequency, band 7 at code 255 | 4.0 GHz or more | 4.449 GHz worst (ss, 105 °C, wire 2) | schematic, ring |
| least band overlap | 10 % or more | 16.7 % (ff, 105 °C, wire 1) | schematic, ring |
| highest reachable frequency | 7 GHz or less | 5.88 GHz | schematic, ring |
| regulator bandwidth | 200 MHz or more | 272 MHz (ss, 105 °C, wire 1) | schematic, ldo |
| peak frequency deviation under 10 mV of ripple, 10 to 200 MHz, the ring before the output buffer at code 128 of bands 0 and 7 | 0.05 % | 0.0241 to 0.0322 % at all 12 conditions, worst at ss 105 °C wire 2 (doc/ripple.md); CKOUT reads 0.043 to 0.088 % in the same runs, counted in supply-induced jitter; not judged in CI | schematic, ripple (`make ripple`, tt and ss at 777e85f, ff at 728af80, outside CI) |
| TDC step, worst | 12 ps or less | 11.0 ps (ss, 105 °C, wire 2) | schematic, tdc |
| TDC range, worst | 420 ps or more | 474 ps (ff, 0 °C, wire 1) | schematic, tdc |
| TDC wrong codes in the small-lead sequence | 0 | 0 at all 12 conditions | schematic, tdc |
| divider, highest input frequency | 7 GHz or more | 10 GHz (highest tested) | schematic, div |
| bias start-up | 2000 ns or less | 1193 ns (ss, 0 °C) | schematic, bias |
| logic bench failures | 0 | 0 of 73 cases, 3 listed misses | logic around the model at tt, rtl |
| logic outputs unknown after reset | 0 | 0 | rtl (Icarus) |
| bring-up library failures against the model | 0 | 0 of 23 cases | model at typical, bringup |
| logic setup and hold slack, slow and fast, 5 % derate | 0 ns or more | setup +0.037 ns at slow, hold +0.023 ns | routed logic, flow |
| logic routing, placement and electrical violations | 0 | 0 | routed logic, flow |
| logic power at 500 MHz | 4 mW | 2.13 mW in lock, from a zero-delay workload | routed logic, flow |

The regulator's supply rejection (ldo bench, the ring's measured load, the real bias and
DAC) is 38.7 to 49.9 dB at 1 MHz through the regulator and the VREF path together, and 42 to
63 dB for the regulator alone, over the twelve conditions. doc/wire_loads.md gives every
wire-load row's margin at the stated and the doubled loads, and doc/crossings.md the block
benches at the crossings of the specification's ranges.

Four faults are planted. The TDC driver drawn with 4 fins (tests/faults/tdc_driver_four_fins.patch)
is caught by the random-jitter estimate at ss through the fit, and the logic slip
(tests/faults/gross_without_ratio.patch) by the logic's bench. VREFL's capacitor drawn as
100 pF instead of 10 pF (tests/faults/vrefl_cap_decade.patch) is caught by the bias start-up
row, which then reads 5900 ns, the run's length, at all six of its conditions. The layout
slip, a post-CTS hook that has lost its hold repair (tests/faults/post_cts_without_hold_repair.patch),
missed the hold row at -0.091 ns in one run by hand. Its entry runs with `--release` only,
because its flow run (108 CPU-minutes in the clean-clone CI at 2c08371) would start after
the benches and lengthen a CI that already takes 84 minutes there.

The lock transient in the model comes from the clean-clone CI at f3b8b9d (whose model
figures the CIs at af310a1 and 2c08371 repeat) and the other plots
from the earlier clean-clone CI at 777e85f, each made by a committed script in doc/ whose
footer names the run. doc/datasheet.md has them all with the registers, the pins and the
electrical characteristics over the corners.

Tuning curves, every band against the DAC code at tt, ss and ff, from the corner fits of
the schematic blocks:

![tuning curves](doc/tuning.png)

A cold start at tt in the model, from the enabling write through band search, tracking and
phase fixing to lock:

![lock transient in the model](doc/lock_model.png)

The whole loop on transistors at tt, ss and ff, started in LOCK with REF about 15 ps ahead
(loop bench in the clean-clone CI at 777e85f; the sign-off now runs the whole loop at ss and
the specification's split at tt and ff):

![lock transient on transistors](doc/lock_loop.png)

Phase noise by source, from the random-jitter estimate at ss, N = 4 and 8:

![phase noise](doc/phase_noise.png)

Supply-induced jitter against the ripple frequency, 10 mV on VDD, in the model:

![supply-induced jitter](doc/supply_jitter.png)

Rows of the specification that are not met, or met only outside CI, are listed in
signoff/pending with their reasons and best figures, and doc/failures.md records the
attempts. Three are not met. The bandwidth at ss reads 25.6 MHz at N = 5 with 0.3 TDC steps
of modulation, where the loop is a bang-bang loop through the zero bin, and 14.8 MHz with 0.8
steps. The peaking at tt reads 1.54 dB at N = 5 with 0.3 steps. Both move with the gain that
the calibration's doublet measures, which scatters with the reference jitter. The lock time
over every start phase of the ring reads 156 cycles at ss and 158 at ff, because FB's first
edge after SYNC can pair with the next REF edge and read beyond the TDC's range (the eight
start phases of the specification meet it at every corner). The ripple row is met at all twelve
conditions, but only outside CI. The sign-off itself took 84 minutes and 621 CPU-minutes
in the clean-clone CI at 2c08371, which ended SIGNOFF OPEN, over its plan of 50 minutes and
350 CPU-minutes with at most 30 a run, and signoff/pending lists that too (doc/cpu.md).

## Getting started

The PDK (under PDK_ROOT), ngspice 45, Verilator, Icarus Verilog, OpenROAD flow scripts
(under FLOW_HOME), g++ and the `signoff` command must be installed (see Tools below). One
command sets up a fresh machine, putting the Python packages the benches import into
build/venv, and another runs the demo, the whole loop on transistors at tt for 54 reference
cycles, with its own fit of the blocks (46 CPU-minutes as the loop bench at tt in the
clean-clone CI at f3b8b9d, before the sign-off took the specification's split at tt):

```
make setup
make demo
```

`make test` runs the tests: the unit tests of the measurements, the fit, the model and the
bring-up library, then `signoff run signoff/sadring.toml` whole (the loop, step, mismatch and
model benches first, then every block bench at every corner and condition, the logic's
bench and reset test, the flow and the bring-up bench, then the planted faults), and it
prints the open items of signoff/pending. CI runs `.ci/run`, which installs what the tests
use, sets up and runs `make test`, and prints its minutes and CPU-minutes at the end. Every
bench that needs the model fits the blocks itself in its own run folder and leaves its
fit.json there, and `make model-params FIT=build/signoff/sadring/spec/model/tt/fit.json`
regenerates the model's typical parameters (model/sadring_params_tt.svh) from such a fit at
tt.

Four longer runs stay outside CI. `make wire-report RUN=build/signoff/sadring` writes
doc/wire_loads.md from a finished sign-off run, with each wire-load row's margin at the
stated and the doubled loads and how it moves. `make crossings` runs each block's shortest
bench once at the four crossings of the specification's ranges (slow and cold, fast and hot
at 0.665 V, and each process against the opposite passives), at -j 8 unless CROSSINGS_JOBS
says otherwise, into build/crossings, and doc/crossings.py then writes doc/crossings.md with
every figure against its limit. `make loop-wire2` runs the loop and step benches at ss with
every wire load doubled, into build/loop_wire2 (about 60 CPU-minutes), and prints locked,
the static phase error and model_err_pct. `make ripple` runs the ripple bench (both rings and
their regulators under eleven 10 mV tones from 9.5 to 200 MHz in one window, and a single
200 MHz tone) at the twelve conditions of its row, into build/ripple, and signoff judges the
row there. At 12 to 23 CPU-minutes a run, and twice that where its control runs, it stays
outside CI, and doc/ripple.md gives its figures and cost.

## The logic's layout

flow/run.sh takes the logic (rtl/*.sv, top module sadring_logic) through the stock
OpenROAD flow scripts of the ASAP7 platform in $FLOW_HOME, from Yosys (read_slang) to the
routed database. Synthesis maps to the slow library without the kit's adder map, which
would turn every sum into a ripple chain, and the flow repairs at the slow and fast corners
with a hold margin. After the clock tree, flow/post_cts.tcl repairs setup toward 100 ps
over every endpoint, since nothing repairs it after routing, and then hold in full. Then the script opens the routed database
once for each corner (slow, fast and typical libraries, with the extracted parasitics,
the committed SDC and the 5 % derate set again) and flow/reports.py prints the figures.
The SDC, flow/sadring_logic.sdc, states the clocks and every port's budget with its reason.
CKL runs at 2000 ps, and FB is a clock of its own for the edge counter, whose Gray count
crosses into CKL under a bounded delay.

The logic registers Q and SGN at CKL before any logic and decodes the thermometer with an
edge detect and an encoder, so every update acts on the reading of the edge before. A
reading counts only if FB has clocked since the one before. After calibration each gain
is held as the sum of three signed powers of two, formed by one sequential multiplier and
a greedy rounding (rtl/sadring_gain_products.sv). Each bit of a reading's magnitude then
picks a fixed shift of the gain, and the rows go into one carry-save sum with the code
(rtl/sadring_row_product.sv), so no carry chain or variable shift lies between the
reading and that sum. rtl/sadring_acquisition.sv is the state machine, and each
state's arithmetic has a module of its own: rtl/sadring_track_filter.sv,
rtl/sadring_fix_reach.sv and rtl/sadring_pi.sv. The register port takes its read data
into a flip-flop in the APB setup phase. `FLOW_HOME=/opt/orfs/flow bash flow/cells.sh`
counts the cells of each module in a synthesis that keeps the hierarchy.

By hand, on two cores (NUM_CORES changes that):

```
FLOW_HOME=/opt/orfs/flow bash flow/run.sh build/flow
```

The run folder holds the stock flow's logs, reports and results under
*/asap7/sadring_logic/base, and final/ holds the three corner reports. The flow bench runs
the same script (`signoff sim signoff/sadring.toml flow`). In the clean-clone CI at 2c08371
it took 108 CPU-minutes on two cores beside the other benches.
`klayout -zz -r flow/layout_png.py -rd gds=... -rd png=...` draws a picture of the routed layout (doc/flow_layout.png).

The figures below come from the flow bench in the clean-clone CI at 2c08371, on the routed
layout with extracted parasitics, and a run of flow/run.sh on two cores on the same logic
(0f0d638) read the same. The picture of the layout
is from the earlier run at 777e85f (15,676 cells, a die of 79.5 µm square). Power comes from the activity of a simulated workload, below.

| figure | limit | result |
|---|---|---|
| setup slack, worst of slow and fast | 0 ns or more | 0.037 ns at slow, 0.403 ns at fast |
| hold slack, worst of slow and fast | 0 ns or more | 0.023 ns at fast, 0.061 ns at slow |
| routing, placement and electrical violations | 0 | 0 (0 + 0 + 0) |
| power of the logic at 500 MHz, typical library, in lock | 4 mW | 2.13 mW (1.87 mW over the whole run with the acquisition) |

The critical path at the slow library (OpenSTA on the routed database of that run of
flow/run.sh) starts at the register that gives the period rows of TRACK's filter their sign
after a ratio jump. The reading's rows, the previous reading's rows and the period's rows of the
TRACK gain join the code in one carry-save sum, and a prefix adder, the clamp to the code's
range and the state's select follow, into the DAC code's register with 1.79 ns of logic.
Every endpoint within 100 ps of failing is a bit of that register.

A synthesis that keeps the hierarchy (`flow/cells.sh` at 7ae8e6c) counts 26,565 cells, more
than the flow's flat netlist, where modules share logic. The largest are the state machine
(4,767), the PI (3,412, with 2,417 in its Kp rows and 2,145 in its Ki rows), the TRACK
filter (2,675, with 2,417 in the reading's rows), band search (2,603), the gain products
(2,424) and the FIX reach (1,640).

After the stock flow, flow/workload.sh simulates the routed netlist with the kit's
combinational cell models and a model of its flip-flop of our own (flow/sadring_dff.v).
The netlist is a Verilator model of its own, which flow/sadring_logic_gates.sv calls in
the logic's place inside the closed loop around the real-number model at the typical
parameters. The testbench (flow/sadring_power_top.sv) makes a cold start at N = 8 through
the register port and then holds lock for 2,000 reference cycles. The run fails if the loop
does not lock, loses lock, leaves the lock window or stops early. The typical-library
session reads the netlist's VCD for the locked window and for the whole run, and reports
the activity annotation and the power of each, and flow/reports.py refuses any
unannotated pin. The simulation is zero-delay, so glitches are left out, and they can only
add power.

![routed logic](doc/flow_layout.png)

## Bring-up library

sw/ holds a small C library (sadring.h, sadring.c, plain C that also builds as C++) that
programs the registers, starts the loop and reports its lock. It reaches the hardware only
through read, write and wait callbacks, so an SoC supplies its own bus. sw/README.md gives
the whole API and an example.

| function | does |
|---|---|
| `sadring_defaults(config, ratio)` | the logic's reset values, a ratio and a 300-cycle lock bound |
| `sadring_start(device, config)` | ratio with the loop off, waits, guard and gains, then the enable; checks STATUS after the bias and regulator waits, then waits for lock |
| `sadring_wait_lock(device, cycles)` | polls STATUS for the lock flag within the bound |
| `sadring_set_ratio(device, ratio, cycles)` | a new ratio, then waits for lock |
| `sadring_stop`, `sadring_check`, `sadring_clear_loss` | loop off, read the state and result, clear the sticky LOSS and UNLOCK bits |

Results are distinct for lock, timeout, loss of lock, calibration failure, a refused ratio,
a start stuck in START, a missing device and a bad argument. A bad argument (a null handle,
a ratio outside 4..8 that can't be sent, a manual code out of range) is refused before any
bus access, so the loop stays off. The bringup bench runs the library against the logic and
the model under Verilator, with a target the ring can't reach among its cases.

## Tools

The sign-off command `signoff` is a tool this project needs: it runs every bench at the
specification's corners and holds each figure to the specification's limits
(signoff/sadring.limits.toml, an equal copy of the locked limits). Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is listed in signoff/pending with its reason.

Other tools: ngspice 45 with the OSDI BSIM-CMG model of the ASAP7 kit (under PDK_ROOT),
Verilator (the logic runs inside ngspice through d_cosim, built with ngspice's vlnggen),
Verilator also runs the real-number model (model/) and the bring-up bench. Icarus Verilog
runs the reset test, OpenROAD flow scripts with Yosys and OpenROAD lay out the logic,
KLayout draws its picture, g++ and gcc build the bring-up library, and Python 3 with numpy
and pytest runs the fit, the model bench and the unit tests.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a leaf block, and sadring_top.sp, which wires them |
| rtl/ | the logic in SystemVerilog, one module a file |
| flow/ | the logic's layout: the stock OpenROAD flow's settings, constraints and hooks, the corner sessions and the report parser |
| benches/ | ngspice decks of the block benches, the loop, step, mismatch and model benches, and their measurements |
| model/ | the real-number block models, their fit from short transistor runs, and the random-jitter estimate |
| sw/ | the C bring-up library, its unit tests and its bench against the model |
| tests/ | unit tests, the logic's bench and reset test, planted faults, inputs |
| signoff/ | sign-off configuration, the locked limits and the open items |
| doc/ | design review, design failures, the model, simulation cost, plots |
