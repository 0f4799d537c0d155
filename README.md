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

Release 0.1: the whole loop on transistors locks at the typical corner, started in LOCK
from a preset band and code with a phase error of about 100 ps. Every figure below is a
transistor-level schematic simulation in ngspice (nothing is drawn, so no figure comes from
an extracted layout), except the logic's, which come from its register-level bench. Each
names its bench; the loop figures come from `signoff sim signoff/sadring.toml loop --corner CORNER` on a clean
clone of this release, and the block figures from the block benches under `signoff run` and
`signoff sim` at every corner.

| figure | limit | result | bench and run |
|---|---|---|---|
| whole loop locks at tt (lock_typical) | locked | locked, worst error of the last 20 cycles 22.4 ps | loop, tt (40 cycles) |
| static phase error | 20 ps at ss | +5.7 ps at ss, -20.9 ps at tt | loop, ss and tt |
| settling from a 86 ps phase error | | within ±30 ps after 5 cycles | loop, tt |
| whole loop at ss and ff (lock_all_corners) | locked | locked at ss; not locked at ff (flag low, worst error 31.7 ps, rest point -26.9 ps) | loop, ss and ff |
| power of the blocks at 4.0 GHz | 28 mW | 1.31 mW | loop, tt |
| lowest frequency, band 0 at code 0 | 2.0 GHz or less | 1.64 to 1.67 GHz | ring, tt at 0 and 105 °C, wire 1 and 2 |
| highest frequency, band 7 at code 255 | 4.0 GHz or more | 5.06 to 5.62 GHz | ring, tt at 0 and 105 °C, wire 1 and 2 |
| least band overlap | 10 % or more | 23.5 % | ring, tt at 0 and 105 °C, wire 1 and 2 |
| regulator bandwidth, worse load | 200 MHz or more | 210 MHz (ss, worst corner) | ldo, tt, ss, ff at 0 and 105 °C, wire 1 and 2 |
| bias start-up | 2000 ns or less | 1080 ns (ss, worst corner) | bias, tt, ss, ff at 0 and 105 °C |
| divider, highest input frequency | 7 GHz or more | 10 GHz (highest tested) | div, tt, ss, ff at 0 and 105 °C |
| TDC step, worst | 12 ps or less | 10.3 ps at tt, 11.65 ps at ss, 105 °C, wire 2 | tdc at tt (signoff), at ss (plain ngspice) |
| TDC range | 420 ps or more | 488 ps at tt, about 440 ps at ff (line alone, an estimate) | tdc at tt (signoff) |
| logic bench failures | 0 | 0 of 22 cases | rtl (register level, behavioural blocks) |
| logic outputs unknown after reset | 0 | 0 | rtl (Icarus) |

The loop's transient (phase error per reference cycle, from the loop bench at tt):

![lock transient](doc/lock_tt.png)

Rows of the specification that are not met or not built yet are listed in
signoff/pending with their reasons. The model, the ripple and mismatch benches, the flow and
the bring-up library come in later releases.

## Running it

The PDK, ngspice 45, Verilator, Icarus Verilog and the `signoff` command must be installed
(see Tools below). Set up once, then run the typical closed-loop demo (the whole loop on
transistors at tt, about an hour):

```
python3 -m venv build/venv && . build/venv/bin/activate && pip install -r requirements.txt
make demo
```

The tests are `make test`, which runs the measurement unit tests, then
`signoff run signoff/sadring.toml` whole (every block bench at every corner, the logic's
self-checking bench and reset test, and the closed loop at each corner), and prints the open
items of signoff/pending. CI runs `.ci/run`, which installs what the tests use and then runs
`make test`. The closed loop takes about an hour and starts after the block benches, so a
whole run takes about an hour and a half (see Simulation cost in doc/).

## Tools

The sign-off command `signoff` is a tool this project needs: it runs every bench at the
specification's corners and holds each figure to the specification's limits
(signoff/sadring.limits.toml, an equal copy of the locked limits). Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is listed in signoff/pending with its reason.

Other tools: ngspice 45 with the OSDI BSIM-CMG model of the ASAP7 kit (under PDK_ROOT),
Verilator (the logic runs inside ngspice through d_cosim, built with ngspice's vlnggen),
Icarus Verilog (reset test), Python 3 with numpy and pytest.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a leaf block, and sadring_top.sp, which wires them |
| rtl/ | the logic in SystemVerilog, one module a file |
| benches/ | ngspice decks of the block benches, the closed-loop bench and its measurements |
| tests/ | unit tests of the measurements, the logic's bench and reset test, inputs |
| signoff/ | sign-off configuration, the locked limits and the open items |
| doc/ | design review, design failures, simulation cost |
