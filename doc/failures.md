# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in.

## Logic

**Registers never reset in the Verilator bench.** The loss-of-lock limit read 0, so FIX
went straight back to TRACK. In a two-state simulation an asynchronous reset held low from
time zero gives no edge, so the reset branch never ran. The benches and the closed-loop deck
now drive a real falling edge on RST_N.

**A 64-bit d_cosim input was corrupted.** Driving in[63] alone changed unrelated outputs.
The d_cosim shim sets input bits through a 32-bit integer shift, so every bit from 31 up of a
wider port goes wrong. The wrapper now takes its 64 inputs as two 32-bit ports, in the same
order.

**TRACK's code ran away.** The jump compensation was applied to every reading, and the
nominal DCO period in TDC steps overflowed 8 bits (400 became 144). Only the reading after a
jump is compensated now, and the arithmetic is wider.

**TRACK rang and diverged.** A register on the sigma-delta output added a cycle of loop
latency. The carry is combinational now, and TRACK's gain is 0.4 of deadbeat.

**The measured DCO gain came out up to 1.85 times high.** The area sum of the gain
measurement dropped its last reading. It is included now.

**BAND was slow.** The count quantization of one edge forced long windows. A window now ends
early when two readings in a row are in range, since their difference is the frequency error,
which cut BAND from up to 122 cycles to 7 to 57.

**FIX was slow and hit the guard.** TRACK left the phase anywhere in the TDC range. TRACK
now also wraps at half a DCO period, not only on a saturated reading.

**The lock flag came late after FIX.** FIX's code offset was carried into the integral and
left a frequency error. LOCK now starts from the stored code.

**A gain ten times too high stuck the loop in BAND.** Nothing limited the number of windows.
A search now has 8 windows, counted against a limit of 4 searches, after which calibration
failure is reported.

**A FIX preset went straight to LOCK.** FIX read the Q = 0 held over from reset. The first
two readings after a FIX preset are skipped.

**The lock flag stood through a 300 ps phase step.** With only the rule of 16 updates the
loop returned within about 11 updates, so the flag never cleared while the error was out of
range. A reading of 8 steps or more now clears the flag at once.

## Oscillator and buffer

**Too little tuning range.** An all-SLVT ring with MOS-capacitor loads tuned only about
1.8 /V across the DAC's 0.126 V, which left 11.6 % of band overlap at tt and 105 °C. The
load capacitance grows with VREG and cancels part of the drive's gain. The data devices are
LVT now (2.7 to 3.4 /V). An ideal capacitor load was tried and dropped, because it spreads
ff against ss by 1.8 instead of 1.2.

**Buffer duty of 41 to 47 % in short runs.** The level shifter's coupling node starts about
0.25 V off its trip point and needs about three reference periods to centre. Benches start it
at its trip point. A separate 45 % duty error at the output stage was fixed by widening its
PMOS.

**Operating point failed at tt and 0 °C.** The MOS-capacitor nodes went singular and then to
NaN. The ring nodes now start below VREG, decks give the bias, VREG and buffer nodes a
nodeset, and `itl1=500` is set.

**Ring bench too slow.** Eighteen separate transients cost about 21 CPU-minutes a run, with
about 2,500 iterations for each operating point, and the DAC is 70 % of the devices. The bench
is one transient with a 3 ps largest step now, about 4 minutes a run.

**A measurement read zero without an error.** A control vector named `vreg` shadowed
`v(VREG)`, so the average came out as 0. The vector was renamed.

## Bias, DAC and regulator

**The regulator never regulated.** With an SLVT second stage the first stage's output could
not swing low enough, and VREG sat at 0.659 V for a 0.5 V reference. The input pair and the
second-stage device are RVT now.

**PSRR of 20 dB.** The first stage's output follows VDD but drove a stage referred to VSS.
The second stage is referred to VDD now (a PMOS into an NMOS diode), feeding the pass gate
through a diode.

**Out of regulation at ss and 3 mA.** An 800-fin SLVT pass device driven through a diode
could not be turned on far enough. The pass device is 2,400 LVT fins now, with a 10:1 driver
mirror and a bleeder that holds the bandwidth at light load.

**DAC operating point failed cold.** At 0 °C (tt and ss) the RVT decoder gates leak so
little that the stack nodes float. LVT decoder gates fixed it at every code and corner tried.

**The start-up time read short.** The bias bench took its value at 6 µs as final while the
reference branch was still charging the filter capacitor (0.66 % away). The filter is 4.5 MΩ
with 1 pF and a stronger short switch now, and the bench fails if the references drift more
than 0.1 % in its last microsecond.

**Time-step stall on the enable edge.** Runs stopped with "trouble with node en" when EN
switched. The bias bench caps the step at 0.1 ns.

## Divider

**Time step too small in the bench's clock driver.** The kit's extracted inverter stalled at
steps above about 3.5 ps, at ff even with a sine source. The bench caps the step at 3 ps and
drives CK first through an RVT INVx2.

**Comparisons silently wrong in the bench script.** ngspice's control language reads `<` and
`>` as redirection, so checks printed a file error and gave wrong results. Benches use `lt`
and `gt`.

**Restart released too late.** In the first restart scheme FB fell only at its natural time,
so a five-period high phase (N = 9 at 4 GHz, 1.25 ns) outlasted the 1 ns restart window and
gave a one-period low pulse. This was found in a gate-level model of the state machine before
any netlist, and the restart now forces FB low within one input period.

**No operating point with the TSPC's floating nodes.** The divider bench and the closed loop
start with `uic` and their own initial conditions.

## PFD and TDC

**A plain or current-starved delay line cannot hold both TDC limits.** Plain SLVT stages
spread their delay 1.6 to 2.6 times between the corners with the stated wire loads, and lines
starved from an internal threshold-referenced or beta-multiplier current 1.79 times, because
the kit's corners move oxide thickness and mobility rather than threshold, and the resistor
corner moves a starving current the wrong way. Each stage is now an inverter driving an ideal
resistor into a MOS gate. The resistor and the gate capacitance move in opposite senses over
the corners, and a 20-stage line spread 1.42 times.

**Q read 2 at zero lead.** The samplers caught an edge that arrived after their clock, and
the PFD's output gates close up near zero lead. Two line stages now sit ahead of tap 0.

**SGN had the wrong sign at small leads.** The TSPC sign sampler has a capture offset of 6
to 9 ps at tt. Two inverters on FB into it over-correct at ss.

**Negative values garbled in the tdc bench.** ngspice's `compose ... values 3 -3` reads the
pair as `3-3`, so the sequence check read 0 errors. Negative values are written as `(-3)`.

**No DC operating point for the PFD and TDC together.** The TDC alone needs source stepping,
the PFD alone gmin stepping, and together both fail. Their benches and the closed loop start
with `uic`.

## Closed loop

**A large first swing in the transistor loop.** Started in LOCK with REF leading by 86 ps,
the phase error swung to -158 ps before settling. REF is held low while the ring and
regulator settle, so the divider's edges set the PFD's DN flip-flop with no REF edge to
reset it. The first reading therefore spans from the first FB edge to the first REF edge,
is saturated, and has the sign of a REF lead, and the PI applied 56 steps of proportional
correction. LOCK now keeps saturated readings out of the PI; they still count toward loss
of lock.

**The closed loop ran off its preset.** The whole deck ran 0.1 to 0.7 % away from the
frequency of the tuning run (the ring, buffer, DAC and regulator alone) at the same code,
which the integral path takes tens of cycles to remove. The bench now measures the whole
deck's frequency in its pre-run with REF held low, corrects the preset code by the measured
gain, and moves the predicted FB edges by the period change.

**The FinFET count crashed at the end of a 50-minute run.** Subcircuit parameters such as
`nfin={fins}` were read as numbers. The count now evaluates subcircuit parameters, and the
bench's report step is a function of its own that can be rerun on a finished run folder.

**The tdc bench aborted with "timestep too small".** With a 5 ps largest step, runs stopped
between 0.2 and 13.6 ns at internal nodes of the kit's extracted cells (the REF driver and the
PFD's flip-flops), whose parasitic capacitances are tiny. Gear integration, a smaller Newton
damping and more iterations did not help. Supplies ramped over 200 ps, trap with KLU, a
10 GΩ shunt on every node and a 3 ps largest step let every run finish.

**The sequence check missed wrong signs.** Besides the garbled negative values, the check
compared each code with nearby cycles instead of the tap delays. It now counts a bubble, a
wrong sign (either sign is accepted at exactly zero lead) and any code outside what the tap
delays allow within 2 ps, which also catches a stale code.

**TDC step over the limit at ss.** The step was 12.95 ps at ss, 105 °C and doubled wire load
with a 1.3 kΩ stage resistor. The step moves only about 2.5 ps a kilohm, so the inverters set
most of it. The resistor is 1.0 kΩ now, giving 11.65 ps there.

**SGN still depends on the corner.** The TSPC sign sampler's decision point moves with the
corner and with its previous state (3 to 4 ps of hysteresis), so no fixed delay on FB makes
it right at 3 ps of lead everywhere. It reads wrong at +3 ps at tt and at +3 and +6 ps at ss,
and it sets the point where the closed loop rests (-21 ps at tt, +6 ps at ss, -27 ps at ff).
A symmetric decision, such as an arbiter on REF and FB, is needed and not built yet.

## Phase detection, release 0.2

**The line's step spread too far over the corners.** With the 8-fin driver into a 24-fin
gate the step was 11.30 ps at ss 105 °C (wire 2) and 7.61 ps at ff 0 °C, a ratio of 1.49
in a ten-stage chain run at a 0.5 ps step, so no resistor met both 11.4 ps and 441 ps. The
inverter delays set most of the step and spread more than the resistor does. A 20-fin
driver into a 40-fin gate puts more of the step in R times the gate capacitance: 10.85 and
8.27 ps, a ratio of 1.31.

**The bench's timing depended on its time step.** ngspice's truncation-error control has no
effect on these devices here (trtol=1 left every figure unchanged), so the step ceiling sets
the accuracy. At ss the step read 12.2 ps with a 5 ps ceiling, 11.55 ps with 3 ps and
11.45 ps with 2 ps, and with 3 ps the sampling point bracketed by different cycles
disagreed by 2.4 ps. The bench runs at 2 ps; a ten-stage chain shows that 2 ps still reads
the step about 1 % (ss) to 1.7 % (ff) longer than 0.5 ps does.

**Runs stalled at the kit's drivers.** At ff the 2 ps run stopped with "timestep too small"
at the ground source on a corner of the FB source (28.99 ns), and a 5 ps run at the PFD's
arm node on the first REF edge. Every stall fell on a breakpoint of a source. A 0.01 fF
capacitor on every node did not cure it. A 4 ps RC on each driver's input, which rounds the
sources' corners, cured that run, but one run at ss 0 °C still stalled at a corner
(20.98 ns) and passed after the next design change. Gear stalled at tt 0 °C (25.98 ns).
Breakpoint-free B-source PWLs ran through, but the PFD's supply then read −28 to −46 µW,
which we could not explain, so the bench keeps PWL sources, the RC and trapezoidal steps. A
stall makes the run fail, never a figure.

**START came early for small leads.** When the two flip-flops set within a gate delay of
each other, both inputs of the first-edge NAND switch together and START comes up to 6 ps
early, while STOP stays within 1.5 ps. With one stage ahead of tap 0, tuned on the long
leads, leads of 0 to 15 ps all read Q = 1 at ss. A buffer of about two thirds of a step
after that stage sets the first boundary between 9 and 15 ps at ss and ff. The NAND's
series stack was also split, since with one order START came 3 ps later after a DN edge
than after an UP edge. At ff 105 °C with doubled wire load, leads of ±15 ps then read 0
where the long leads allowed only 1. The NAND and NOR now have 4-fin devices, which move
less when both inputs switch together, but the miss stays: the long leads put the first
boundary at 11.9 to 13.0 ps there (step 9.3 ps), and leads of ±15 ps still read 0, so
tdc_sequence reads 2 at that condition and is met at the other eleven.

**The sequence check passed off-centre codes.** A code of 1 at a lead of a few ps fell
within what the long leads' bracket allowed when the zero bin was wide, so the check let it
pass. It now also fails any code above 0 at a lead of 3 ps or less, and a reading that is
slightly negative no longer counts as a failed measurement (a failed measure leaves −99).
