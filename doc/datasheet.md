# sadring datasheet

sadring is a 2.0 to 4.0 GHz all-digital PLL for the fabric clock of a network-on-chip switch
die, on the ASAP7 predictive FinFET models. A 500 MHz reference and an integer ratio N from 4
to 8 give 2.0 to 4.0 GHz in 500 MHz steps, with a closed-loop bandwidth near 20 MHz. The ring
oscillator runs from its own low-dropout regulator, whose reference is a resistor-string DAC
driven by the loop code, so the switching router logic around it moves the clock as little
as possible. The design is pre-layout. Every transistor figure here is a schematic
simulation in ngspice with estimated wire loads, and every loop figure that needs a long run
comes from a real-number model fitted to those schematic blocks at the same corner.

The IP has two parts. The analog macro (sadring_top) holds the phase detector, TDC,
oscillator, regulator, DAC, bias, divider and output buffer, all hand-written SPICE. The
logic (sadring_logic, SystemVerilog) reads the TDC once a reference cycle and drives the DAC
code, the band enables and the divider ratio. It is clocked by CKL, the reference inverted,
so it reads the TDC half a period after the edges it compares.

## Block diagram

```
                    sadring_top (analog macro)                       sadring_logic
   ┌─────────────────────────────────────────────────────────────┐   ┌─────────────────────┐
   │       ┌─────┐ START, STOP ┌─────┐                           │   │ clocked by CKL,     │
REF┼──┬───►│ PFD ├────────────►│ TDC ├─── Q[55:0], SGN ──────────┼──►│ REF inverted        │
   │  │ ┌─►│     ├─── UP, DN, UPD ───────────────────────────────┼──►│                     │
   │  │ │  └─────┘                                               │   │ START, BAND, TRACK, │
   │  │ ├──────────────────────────────────────── FB ────────────┼──►│ FIX, LOCK           │
   │  │ │                  ┌─────┐ VREG ┌───────┐ VREF ┌─────┐   │   │                     │
   │  │ │                  │ DCO │◄─────┤  LDO  │◄─────┤ DAC │◄──┼───┤ D[7:0]              │
   │  │ │                  └─┬─▲─┘      └─▲───▲─┘      └──▲──┘   │   │                     │
   │  │ │                    │ │          │NB └───────────┼──────┼───┤ LDO_EN              │
   │  │ │                    │ │          │   ┌───────────┴──┐   │   │ register port       │
   │  │ │                    │ │          └───┤     bias     │◄──┼───┤ BIAS_EN             │
   │  │ │                    │ │              └──────────────┘   │   │                     │
   │  │ │                    │ └─────────────────────────────────┼───┤ B[7:0]              │
   │  │ │                    │ OUT                               │   │                     │
   │  │ │  ┌─────┐ CKDIV  ┌──▼──┐                                │   │                     │
   │  └─┼─►│ DIV │◄───────┤ BUF │                                │   │                     │
   │    └──┤ 3..9│        └──┬──┘                                │   │                     │
   │       └──▲──┘           │                                   │   │                     │
   │          └──────────────┼───────────────────────────────────┼───┤ P[2:0], SYNC        │
   └─────────────────────────┼───────────────────────────────────┘   └─────────────────────┘
                             ▼ CKOUT (fabric load, 50 fF)
```

The three-state PFD compares REF with the divided clock FB. Its first edge launches the TDC's
delay line (START) and its second samples it (STOP), so every cycle gives a thermometer count
Q of 12 ps steps or less and a sign SGN. UP and DN, gated, serve the band search. The logic
turns the reading into a DAC code. The DAC sets VREF between VREFL and VREFH from the bias
block, the regulator makes VREG from VREF, and VREG sets the speed of the three-stage ring.
B[7:0] switches units of the ring in and out, which selects one of eight bands. The buffer
shifts the ring's VREG-level output up to VDD and drives both CKOUT and the divider, which
divides by N = 3 + P (3 to 9, so the loop can jump one ratio either side of 4 to 8 while it
tracks).

## Pins and ports

### Analog macro (sadring_top)

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 0.7 V supply of every block. The ring runs from VREG, which the regulator makes inside from VDD. |
| VSS | supply | Ground |
| REF | input | 500 MHz reference |
| BIAS_EN | input | Starts the bias block |
| LDO_EN | input | Starts the regulator |
| D[7:0] | input | DAC code, 0 to 255 |
| B[7:0] | input | Ring units, thermometer coded. Band b has B[0] to B[b] set. |
| P[2:0] | input | Divider ratio, N = 3 + P |
| SYNC | input | Holds FB low until the REF rising edge that samples it, then FB rises at the next CK edge and the count restarts from there |
| CKOUT | output | Fabric clock, N × 500 MHz, into 50 fF |
| FB | output | Divided clock, as the PFD sees it |
| UP, DN | output | Gated PFD outputs for the band search |
| UPD | output | Update strobe, after both PFD edges |
| Q[55:0] | output | TDC thermometer code |
| SGN | output | Sign of the phase error, from the PFD's mutex |

### Logic (sadring_logic)

| Port | Direction | Width | Description |
|---|---|---|---|
| ckl | input | 1 | Clock, REF inverted |
| rst_n | input | 1 | Asynchronous reset, active low |
| q, sgn, up, dn, upd, fb | input | 56, 1, 1, 1, 1, 1 | From the analog macro |
| d, b, p, sync | output | 8, 8, 3, 1 | To D, B, P and SYNC of the analog macro |
| bias_en, ldo_en | output | 1, 1 | To BIAS_EN and LDO_EN |
| lock | output | 1 | Lock flag (also STATUS[3]) |
| state | output | 3 | Acquisition state (also STATUS[2:0]) |
| psel, penable, pwrite | input | 1, 1, 1 | Register port control |
| paddr | input | 8 | Register address |
| pwdata | input | 32 | Write data |
| prdata | output | 32 | Read data |
| pready | output | 1 | Always 1, so the port has no wait states |

The register port is APB-style and synchronous to CKL, with no wait states. A write takes
effect at the CKL edge where psel, penable and pwrite are all high. A read takes its data at
the edge of its setup phase (psel high, penable low), where paddr is already stable, and
prdata holds it through the access phase, so a read shows the registers as they stood at
that edge: a CTRL write's effect on STATUS is seen by a read whose setup phase begins one
reference cycle after the write.

## Registers

| Address | Name | Reset | Access |
|---|---|---|---|
| 0x00 | CTRL | 0x0080_0080 | read and write |
| 0x04 | STATUS | 0x0800_0000 | read, bits 4 and 11 cleared by writing 1 |
| 0x08 | CODE | 0x0800_0800 | read only |
| 0x0C | GAIN | 0x3D15_202A | read and write, bits 31:24 read only |
| 0x10 | TIMING | 0x0101_0864 | read and write |
| 0x14 | GUARD | 0x001E_480C | read and write |
| 0x18 | TDC | 0x010A_0000 | read only |
| 0x1C | ID | 0x5AD0_0100 | read only |

The reset values were read back from the RTL after reset, in Icarus. Bits not listed below
are reserved and read 0.

**CTRL (0x00)**

| Bits | Field | Reset | Description |
|---|---|---|---|
| 0 | ENABLE | 0 | 1 starts the loop from START. 0 turns the bias and regulator off and clears the calibration. |
| 1 | RESTART | 0 | Writing 1 restarts acquisition from the band search, without the start-up waits. Reads 0. |
| 2 | MANUAL | 0 | 1 holds the ring at BAND and CODE of this register, open loop. While ENABLE is set, any change of this bit restarts acquisition. |
| 3 | WEIGHT_HOLD | 0 | 1 holds the weight of zero readings at its present value |
| 7:4 | RATIO | 8 | N, 4 to 8. A write outside that range is refused, sets STATUS.RATIO_ERROR and clears ENABLE. |
| 10:8 | BAND | 0 | Band in manual mode |
| 23:16 | CODE | 128 | DAC code in manual mode |

**STATUS (0x04)**

| Bits | Field | Reset | Description |
|---|---|---|---|
| 2:0 | STATE | 0 | 0 START, 1 BAND, 2 TRACK, 3 FIX, 4 LOCK |
| 3 | LOCK | 0 | Lock flag. It is raised only in LOCK, with ENABLE set and no restart pending. |
| 4 | LOSS | 0 | Set when the loop leaves LOCK after LOSS_LIMIT saturated or invalid readings. Writing 1 clears it. |
| 7:5 | BAND | 0 | Band in use |
| 8 | SATURATED | 0 | The last TDC reading was saturated |
| 9 | CAL_FAILED | 0 | Calibration failed: a measured gain out of range, or SEARCH_LIMIT band searches without success. The loop stays off until RESTART is written, MANUAL is changed or ENABLE is cleared. |
| 10 | RATIO_ERROR | 0 | The last ratio written was outside 4 to 8 |
| 11 | UNLOCK | 0 | Set one cycle after the lock flag falls while ENABLE is set, unless a CTRL write dropped it (see Modes). A phase step that clears the flag inside LOCK sets UNLOCK without LOSS. Writing 1 clears it, independently of LOSS. |
| 19:16 | SEARCHES | 0 | Band searches since the loop was enabled |
| 27:20 | ZERO_WEIGHT | 128 | Weight of zero readings in LOCK, 128 = 1 |

**CODE (0x08)**

| Bits | Field | Reset | Description |
|---|---|---|---|
| 11:0 | CODE | 0x800 | Loop code in sixteenths of a DAC step, ahead of the sigma-delta |
| 27:16 | STORED | 0x800 | Tracking code stored at the end of TRACK, in sixteenths |

**GAIN (0x0C)**

| Bits | Field | Reset | Description |
|---|---|---|---|
| 7:0 | KP | 42 | Proportional gain, fraction of the error removed per update, /256 |
| 15:8 | KI | 32 | Integral gain, /16384 |
| 23:16 | KQ0 | 21 | Proportional gain for zero readings, /256 |
| 31:24 | SCALE | 0x3D | Bits 11:4 of the code-per-step scale, derived from the measured oscillator gain |

**TIMING (0x10)**

| Bits | Field | Reset | Description |
|---|---|---|---|
| 7:0 | BIAS_WAIT | 100 | Wait after BIAS_EN, in units of 16 reference cycles (1,600 cycles, 3.2 µs at reset). The bring-up library refuses less than 94 (3.01 µs). |
| 15:8 | LDO_WAIT | 8 | Wait after LDO_EN, in units of 16 reference cycles (128 cycles, 256 ns at reset) |
| 19:16 | LOCK_WINDOW | 1 | TDC count at or below which a reading counts as in lock |
| 24:20 | LOCK_RUN | 16 | Readings in a row inside the window that set the lock flag, and outside it that clear it. 0 acts as 1. |

**GUARD (0x14)**

| Bits | Field | Reset | Description |
|---|---|---|---|
| 7:0 | GUARD | 12 | Distance D in DAC codes. FIX restores the stored code beyond it, and LOCK clears its integral path when it would pass it. |
| 11:8 | LOSS_LIMIT | 8 | Saturated or invalid readings that send LOCK or FIX back to TRACK. At 0 FIX returns to TRACK on every update and the loop never locks, so the bring-up library refuses 0. |
| 15:12 | SEARCH_LIMIT | 4 | Band searches before calibration fails. 0 acts as 1. |
| 23:16 | GROSS_PS | 30 | A reading of this many picoseconds or more clears the lock flag at once. The logic converts it with the measured TDC step. |

**TDC (0x18)**

| Bits | Field | Reset | Description |
|---|---|---|---|
| 5:0 | COUNT | 0 | Count of the last reading |
| 6 | SGN | 0 | Sign of the last reading |
| 7 | VALID | 0 | The last reading had no bubble |
| 15:8 | PERIOD | 0 | Oscillator period in TDC half steps, measured in TRACK. It reads 400 / N before that, and 0 while the loop is off. |
| 27:16 | DCO_GAIN | 266 | Measured phase per code per update, in TDC steps /1024 |

**ID (0x1C)** reads 0x5AD0_0100.

## Operating conditions

| Parameter | Min | Typ | Max | Unit | Note |
|---|---|---|---|---|---|
| Supply VDD | 0.665 | 0.700 | 0.735 | V | |
| Temperature | 0 | 25 | 105 | °C | |
| Reference frequency | | 500 | | MHz | 50 % duty, 20 ps edges |
| Ratio N | 4 | | 8 | | |
| Output frequency | 2.0 | | 4.0 | GHz | 500 MHz steps |
| Load at CKOUT | | 51 | | fF | 50 fF of fabric and 1 fF of wire |

The three corners are tt (typical models, 0.700 V, 25 °C, nominal passives), ss (slow
models, 0.665 V, 105 °C, resistors ×1.15 and capacitors ×1.10) and ff (fast models, 0.735 V,
0 °C, resistors ×0.85 and capacitors ×0.90). The block benches also run each corner at 0 and
105 °C and with every wire load doubled, which stands in for layout. In the testbenches the
reference comes through a kit inverter (INVx2), so the PFD sees a real source impedance, and
the random-jitter estimate assumes a white reference floor of −150 dBc/Hz.

## Electrical characteristics

<!-- characteristics: begin, written by doc/characteristics.py -->
Every figure below comes from the clean-clone CI at 2c08371. The source column says whether
it is a schematic simulation or the real-number model fitted to the schematic blocks, and
names the bench. Nothing is drawn, so no figure comes from an extracted layout. Min and max
are taken over every corner and condition of the row, and typ is the tt value, or the range
of the tt values where the row runs at several temperatures, wire loads or ratios. A row
that CI does not run is taken from the `make ripple` runs at 777e85f for tt and ss and at
728af80 for ff, says so in its source, and is not judged in this table. That row is kept
from the table written from those runs, whose folders this run did not have.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Lowest frequency, band 0 at code 0 | every corner, 0 and 105 °C, wire 1 and 2 | 1.414 | 1.602 to 1.660 | 1.891 | GHz | ≤ 2 | met | schematic, ring bench |
| Highest frequency, band 7 at code 255 | every corner, 0 and 105 °C, wire 1 and 2 | 4.449 | 4.977 to 5.342 | 5.876 | GHz | ≥ 4 | met | schematic, ring bench |
| Highest reachable frequency | every corner, 0 and 105 °C, wire 1 and 2 | 4.449 | 4.977 to 5.342 | 5.876 | GHz | ≤ 7 | met | schematic, ring bench |
| Least overlap of adjacent bands | every corner, 0 and 105 °C, wire 1 and 2 | 16.7 | 19.8 to 35.0 | 37.8 | % | ≥ 10 | met | schematic, ring bench |
| Peak frequency deviation, 10 mV ripple, 10 to 200 MHz | the ring before the output buffer, bands 0 and 7 at code 128, every corner, 0 and 105 °C, wire 1 and 2; CKOUT reads 0.043 to 0.088 % in the same runs, counted in supply-induced jitter | 0.024 | 0.028 to 0.032 | 0.032 | % | ≤ 0.05 | outside CI | schematic, ripple bench (`make ripple` runs at 777e85f for tt and ss and at 728af80 for ff) |
| Whole loop locks, N = 8 | every corner; at tt and ff the specification's split: the model's settling run and ten cycles on transistors started in lock | locked | locked | locked |  | locked | met | schematic and model, loop bench |
| Static phase error, untrimmed | ss | −8.05 | ss only | −8.05 | ps | ≤ 20 | met | schematic, loop bench |
| Static phase error, offset plus 3σ of mismatch | ss, 30 seeds | 6.29 | ss only | 6.29 | ps | ≤ 20 | met | schematic, mc bench |
| Power of the blocks at 4.0 GHz | tt, N = 8, locked, the ten-cycle run's last 8 cycles | 1.234 | 1.234 | 1.234 | mW | ≤ 28 | met | schematic, loop bench |
| Model against transistors, 100 ps phase step | every corner, N = 8 | 5.42 | 5.42 | 12.98 | % | ≤ 20 | met | schematic and model, step bench |
| Model divider restarts off the transistor divider's | every corner, 12 restarts with REF 135 to 25 ps ahead of a CK edge | 0 | 0 | 0 | restarts | ≤ 0 | met | schematic and model, model bench |
| Lock time from enable, bias and regulator ready | every corner, N = 4 to 8, 8 start phases | 141 | 141 | 146 | cycles | ≤ 150 | met | model, model bench |
| Lock time from enable, every start phase of the ring | every corner, N = 4 to 8, 400 start phases 5 ps apart | 146 | 146 | 158 | cycles | ≤ 150 | not met | model, model bench |
| Closed-loop bandwidth, every ratio | every corner, N = 4 to 8 | 15.10 | 16.25 to 17.70 | 25.62 | MHz | 15 to 25 | not met | model, model bench |
| Closed-loop peaking, every ratio | every corner, N = 4 to 8 | 0.78 | 0.94 to 1.54 | 1.54 | dB | ≤ 1.5 | not met | model, model bench |
| Relock after a 50 mV, 100 ns droop | every corner, N = 8 | 0 | 0 | 0 | cycles | ≤ 30 | met | model, model bench |
| Supply-induced jitter, 10 mV ripple, 1 to 200 MHz, peak-to-peak | every corner, N = 4 and 8 | 7.30 | 7.60 | 7.76 | ps | ≤ 10 (stretch ≤ 5) | met | model, model bench |
| Random jitter, 1 to 250 MHz, rms (estimate) | ss, worst of N = 4 and 8 | 3.49 | ss only | 3.49 | ps | ≤ 5 (stretch ≤ 4) | met | model and .noise, model bench |
| Regulator bandwidth | every corner, 0 and 105 °C, wire 1 and 2 | 272 | 311 to 1494 | 1687 | MHz | ≥ 200 | met | schematic, ldo bench |
| Largest TDC step | every corner, 0 and 105 °C, wire 1 and 2 | 8.53 | 8.99 to 10.00 | 11.00 | ps | ≤ 12 | met | schematic, tdc bench |
| TDC range | every corner, 0 and 105 °C, wire 1 and 2 | 474 | 500 to 562 | 612 | ps | ≥ 420 | met | schematic, tdc bench |
| Wrong TDC codes in the small-lead sequence | every corner, 0 and 105 °C, wire 1 and 2 | 0 | 0 | 0 |  | ≤ 0 | met | schematic, tdc bench |
| Divider input frequency, ratios 3 to 9 (highest tested) | every corner, 0 and 105 °C | 10.0 | 10.0 | 10.0 | GHz | ≥ 7 | met | schematic, div bench |
| Bias and reference start-up | every corner, 0 and 105 °C | 596 | 782 to 818 | 1193 | ns | ≤ 2000 | met | schematic, bias bench |
| Logic bench failures around the model | typical parameters | 0 | 0 | 0 |  | ≤ 0 | met | logic and model, rtl bench |
| Logic outputs unknown after reset | Icarus | 0 | 0 | 0 |  | ≤ 0 | met | logic, rtl bench |
| Logic setup slack, 5 % derate | slow and fast libraries | 0.037 | 0.037 | 0.037 | ns | ≥ 0 | met | routed logic, flow bench |
| Logic hold slack, 5 % derate | slow and fast libraries | 0.023 | 0.023 | 0.023 | ns | ≥ 0 | met | routed logic, flow bench |
| Routing, placement and electrical violations | routed logic | 0 | 0 | 0 |  | ≤ 0 | met | routed logic, flow bench |
| Logic power at 500 MHz | typical library, locked, N = 8 | 2.130 | 2.130 | 2.130 | mW | ≤ 4 | met | routed logic, flow bench, zero-delay workload |
| Bring-up library failures against the model | typical parameters | 0 | 0 | 0 |  | ≤ 0 | met | C library and model, bringup bench |
<!-- characteristics: end -->

The table is written by doc/characteristics.py from a sign-off run folder
(`python3 doc/characteristics.py build/signoff/sadring --run-label "..."`), so it can be
made again from any run. A figure the run did not produce reads "not run in this run".

### Tuning curves

![Tuning curves](tuning.png)

Across the DAC code each band spans 47 % of its lowest frequency at tt and ff and 38 % at ss,
and neighbouring bands overlap by 16.7 % or more at every corner and condition of the ring
bench. The curves are the ring's fitted f(VREG) through the DAC and the regulator at each
corner, and the circles are the ring bench's own codes 0 and 255 where it ran at the corner's
temperature (ss at 105 °C and ff at 0 °C, wire 1). Both come from the clean-clone CI at
777e85f.

### Acquisition and lock

![Cold start in the model](lock_model.png)

A cold start at tt and N = 8 in the model, on the fit at tt of the clean-clone CI at f3b8b9d
(start phase 0 of the model bench's lock run, rerun with the ring frequency logged). The band
search runs from cycle 3 to 26, tracking from 27 to 80, phase fixing from 81 to 90, and the
lock flag rises at cycle 107, once 16 readings in a row lie in the window. At cycle 27 SYNC
restarts the divider, and FB's first edge after it comes just after REF. The bench runs
2,000 such starts at each corner (N = 4 to 8, the ring starting at 400 phases 5 ps apart
against REF). The lock time row takes the worst of the specification's eight start phases
among them, 250 ps apart, and the lock_time_phases row the worst of all 400.

![Transistor loop](lock_loop.png)

The whole loop on transistors at tt, ss and ff (loop bench, clean-clone CI at 777e85f). Each
run starts in LOCK from the model's settled state with REF about 15 ps ahead, and its lock,
static phase error and power are read from the 20 cycles before the marked point, where the
loop has settled. The sign-off now runs this whole run at ss only. At tt and ff it takes the
specification's split: ten cycles on transistors from the same start, which must show eight
divider clocks in every FB period, errors moving toward zero and the logic staying in LOCK,
and the model's settling run from the same state, which must settle and hold its lock flag.

### Jitter

![Supply-induced jitter](supply_jitter.png)

Supply-induced jitter against ripple frequency, 10 mV peak on VDD, in the model at tt, ss and
ff (model bench, clean-clone CI at 777e85f). The dotted lines are the same loop without
ripple. Much of each figure is the loop's own pattern (the sigma-delta's code steps and the
PI's corrections), 2.5 to 5.7 ps at N = 4 and 8, and the ripple raises it by 3.3 ps at most
(ss, N = 4).

![Phase noise by source](phase_noise.png)

Phase noise at CKOUT by source, closed loop, at ss, where the row is judged and the model
bench runs the estimate. This is an estimate from .noise at the ring's bias points and its
impulse sensitivity, since ngspice has no periodic noise analysis. It was rerun with
model/jitter.py on the corner netlist and fit at ss of the clean-clone CI at 777e85f and
gives the run's own figure (3.30 ps rms, worst of N = 4 and 8).
The TDC's quantization dominates (3.19 ps of the 3.30 ps at ss). The kit's cards give no
flicker parameters, so the ring's flicker term uses BSIM-CMG's defaults.

### Layout of the logic

The logic goes through the kit's stock OpenROAD flow, and doc/flow_layout.png shows the
routed block as the flow's own script draws it.

![Routed logic](flow_layout.png)

## Modes

In normal operation the loop runs on its own. Writing CTRL with ENABLE set and RATIO = N
starts it, and it acquires and holds lock at N × 500 MHz.

A ratio can be changed while the loop runs. The write drops the lock flag at once and
restarts acquisition from the band search, as a cold start does once its waits are over.
Any write that changes RATIO, ENABLE or MANUAL, writes RESTART, or changes the band or code
in manual mode, drops the flag the same way, and such a drop is not recorded as an unlock.
A ratio outside 4 to 8 is refused. STATUS shows RATIO_ERROR and the loop is turned off.

Every other fall of the flag while the loop is enabled sets STATUS.UNLOCK, which stays set
until it is cleared. A 100 ps step of the reference in lock, for example, drops the flag for
20 cycles while the loop stays in LOCK, so it sets UNLOCK but not LOSS (model, `make
rtl-test` at bef898c). A jump beyond the TDC's range sends the loop back to TRACK and sets
both.

In manual mode (CTRL.MANUAL = 1) the ring runs open loop at CTRL.BAND and CTRL.CODE, with
the bias and regulator on. The state stays START and the lock flag stays low. This mode is
meant for checking the tuning curve of a part, for example band 7 at code 255 for the top of
the range. Setting MANUAL on a running loop restarts it into manual mode one cycle after the
write, whatever its state, and clearing it restarts acquisition from the band search.

RESTART repeats acquisition from the band search without the start-up waits. A restart
that comes during the waits, RESTART in the write that sets ENABLE among them, keeps the
waits where they are, so the bias and the regulator are on before the band search starts;
BIAS_EN and LDO_EN fall only when ENABLE is cleared.

A TDC reading counts only if FB has clocked since the reading before. If FB stops in lock
(a stalled ring or a stuck divider), every reading is invalid and counts toward LOSS_LIMIT,
so the flag falls, STATUS.UNLOCK and LOSS are set and the loop goes back to TRACK within the
loss count and the few cycles of FB's crossing (11 cycles at LOSS_LIMIT 8 in the logic
bench's case fb_stopped_in_lock, `make rtl-test` at d59ddef).
WEIGHT_HOLD freezes the weight that the loop gives zero readings of the TDC. The model bench
sets it while it modulates the reference to measure the bandwidth, and it is not needed in
normal operation.

## Bring-up sequence

The C bring-up library in sw/ follows this sequence at the register level.

1. Read ID and check that it is 0x5AD0_0100.
2. Write CTRL with ENABLE = 0, so the loop is off and the bias and regulator are disabled.
3. Program GAIN, TIMING and GUARD where the reset values are not wanted. BIAS_WAIT must cover
   the bias block's start-up (1,193 ns at worst in the bias bench of the clean-clone CI at
   777e85f) and the settling of the regulator's own bias, which it takes from NB through a
   filter of 4 MΩ and 0.125 pF: 1 % settled 2.4 µs (tt) to 3.0 µs (ss) after NB, in the
   design review of release 1.0 (V29). The library holds that floor in one constant,
   SADRING_BIAS_WAIT_MIN = 94 (3.01 µs), refuses a shorter BIAS_WAIT before any bus access,
   and uses 100 (3.2 µs), the reset value. LDO_WAIT must cover the regulator's start-up.
   LOSS_LIMIT must be at least 1.
4. Write CTRL with RATIO = N and ENABLE = 1. The logic asserts BIAS_EN, waits 16 × BIAS_WAIT
   cycles, asserts LDO_EN, waits 16 × LDO_WAIT cycles, then starts the band search.
5. Poll STATUS until LOCK is set, with a bound. At the reset waits the start-up takes about
   1,730 reference cycles, and the specification allows 150 cycles of lock time after that.
   CAL_FAILED or RATIO_ERROR ends the wait at once with an error.
6. Write 1 to STATUS.LOSS and STATUS.UNLOCK to clear them, and read them later to learn
   whether lock was lost or the flag fell since.

A part that cannot lock shows CAL_FAILED after SEARCH_LIMIT failed band searches, or never
sets LOCK within the bound. Either way the library reports that the part did not lock.

## Known limitations

The following items are open in this release.

- **Lock time over every start phase.** Over 400 start phases of the ring the model reads
  146, 156 and 158 cycles at tt, ss and ff against 150, with 3 phases over at ss and 7 at
  ff, all at N = 4 and 5 (model bench in the clean-clone CI at 2c08371, as at af310a1). The eight start
  phases of the specification read 141, 142 and 146 and meet it. FB's first edge after
  SYNC follows REF closely, and where an earlier FB edge still waits in the PFD the
  reading shows FB a period early and beyond the TDC's range until a slow FB drifts in.
- **Closed-loop bandwidth at ss.** With 0.3 TDC steps of reference modulation the model
  reads 25.6 MHz at N = 5 against 15 to 25 MHz, and with 0.8 steps 14.8 MHz at N = 5 (model
  bench in the clean-clone CI at 2c08371, as at af310a1). At 0.3 steps nearly every reading falls in the
  zero bin, and the registered reading's extra update of latency raised that bang-bang gain
  at ss. At 0.8 steps the bandwidth sits near 15 MHz at ss and moves by about 0.35 MHz with
  the gain the doublet measures, which scatters with the reference jitter. At tt and ff the
  row is met. The Q = 0 weight is held 300 cycles after lock in this measurement, before its
  servo has run.
- **Peaking at tt.** The same sweeps read 1.54 dB at tt, N = 5, 0.3 steps, against 1.5 dB,
  and 1.46 and 1.22 dB at ss and ff. With four sets of jitter seeds the peaking stays under
  1.5 dB in 38 of 40 sweeps at tt and ss, so the bench's seeds at tt fall on one of the two.
- **Ripple deviation, outside CI.** The ring's peak deviation under 10 mV of supply ripple,
  read before the output buffer at code 128 of bands 0 and 7, is 0.024 to 0.032 % at all
  twelve conditions against 0.05 % (`make ripple`, schematic, tt and ss at 777e85f and ff
  at 728af80). At CKOUT the buffer's VDD-domain stages add their delay modulation, and the
  same runs read 0.043 to 0.088 % there, which the supply-induced jitter row covers. Its
  runs take 12 to 43 CPU-minutes each, so CI does not run the bench and the sign-off lists
  the row as open.
- **Layout fault.** The planted slip in the flow's layout runs only with `signoff run
  --release`, because its flow run (108 CPU-minutes in the clean-clone CI at 2c08371) would
  lengthen a CI that already takes 84 minutes there. It missed the hold row once in a run
  by hand.
- **Flow run time.** The flow took 108 CPU-minutes on two cores beside the other benches in
  the clean-clone CI at 2c08371. The logic's cell count (22,885 after synthesis in a run of
  flow/run.sh at 0f0d638) is well above the 4,500 planned for the pipelined datapath.
- **Simulation time.** In the clean-clone CI at 2c08371 the sign-off took 84 minutes and
  621 CPU-minutes against a plan of 50 minutes and 350 CPU-minutes. Every step bench took
  38 to 52 CPU-minutes and the loop bench at ss 43 against a plan of 30 a run, because every
  step evaluates all 2,294 devices and ff needs a 2 ps time step; the loop bench takes the
  specification's split at tt and ff (17 and 20 CPU-minutes).
- **Fast devices with slow passives.** At ff devices with resistors ×1.15 and capacitors
  ×1.10 (0 °C, 0.735 V) the ldo and tdc benches stop with "timestep too small", so the
  regulator's bandwidth and the TDC's step and range have no figure at that crossing.

Besides these items, three things should be kept in mind. The random jitter is an estimate
from device noise and sensitivities, not a noise simulation of the running loop. The
supply-induced jitter misses its 5 ps stretch goal at every corner (7.30 to 7.76 ps in the
clean-clone CI at 2c08371). Nothing
is drawn, so no figure comes from an extracted layout, and an extracted ring is expected to
run slower than its schematic.
