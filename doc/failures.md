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

## Real-number model

**Delays landed at the wrong time in Verilator.** An intra-assignment delay with a value
computed at run time (`y <= #(d) x`) came out at zero delay on one edge and with the other
edge's delay on the next. The model's VDD-dependent delays now queue each input edge with its
due time and a single process releases them in order.

**The regulator started from the wrong code.** The DAC and regulator took their first target
at the first analog step, before the logic's reset had set the code and before VDD was set,
so VREG began near VREFL and slewed at 5.7 mV/ns for about 100 ns. Lock took up to 202
cycles, and a run preset in LOCK at 4.0 GHz started 14 % slow. Both now sit at their targets
while reset is asserted, so a run starts with bias and regulator ready.

**TIE read high with a least-squares grid.** Fitting the ideal grid by least squares tilts it
against a slow modulation, so 4 ps of sine over ten periods read 8.65 ps peak-to-peak instead
of 8, and a grid through the end points tilts with the end edges' own jitter (17.3 ps where
the locked grid gives 12.4). In lock the mean period is the reference's over the ratio, so the
grid now uses that period, and the bench fails the figure if the edges' mean period differs
from it by more than 20 ppm.

**The settled state kept the nominal gains.** `settled_state` started the logic in LOCK
from its default presets and returned band, code, fraction and integral only, so a deck
started from it ran with the nominal DCO gain (266/1024) and period where the logic had
measured 240/1024 and 50 half steps on the typical case, and the integral was folded into the
code. It now cold-starts the model, checks that the loop settled and held LOCK over the last
40 of 600 cycles, and returns every LOCK preset from the logic's registers (stored code, not
the dithered one). A preset run from it stays within 1.5 ps of a −0.2 ps mean from its first
update.

**The logic's bench on the model: TDC spread without its zero bin.** The first port scaled the
TDC step for the gain-spread cases but kept the fitted zero bin (±13.4 ps, 1.5 steps), so at
65 % of the step the bin covered 2.3 steps and four spread cases read the period as 10 ps.
The step scale now applies to the zero-bin edges too, which is what a slower or faster delay
line does.

**The logic's bench on the model: drift beyond band 7.** The drift case, written as 160 codes
of the behavioural ring's 1300 ppm, was first taken in codes of the model at 4.0 GHz
(1670 ppm). The ring then ended 23 % slow instead of 19 %, needing 5.2 GHz of band 7's
5.4 GHz top, and the loop ended at code 255 with 2 ns of error, which was not traced further.
The drift is again counted in codes of 1300 ppm, and the case passes.

**Seven cases of the logic's bench failed around the model at tt.** When the bench moved
onto model/sadring_params_tt.svh, seven cases failed that had passed around the behavioural
blocks. Three were mended: the model's level shifter centred only at the first ring start of
a simulation (fixed in the model), and BAND's vernier ran at about 1.9 times deadbeat on the
model's ring (now half its estimate, see the logic's section). Two gain-spread cases still
fail and three bandwidth cases are listed misses; signoff/pending carries rtl_tests.

**Open: the model bench's bandwidth is far above the logic bench's.** On the fit at tt the
model bench (sub-step modulation with 2 ps of jitter) gives 27.8 to 29.7 MHz, while the
logic's bench on the same parameters gives 14.8 to 15.9 MHz with 40 ps of modulation. The
bang-bang gain of Q = 0 readings at small errors is the likely difference, which the zero
weight is meant to servo out.

## Model fit

**The ring runs aborted on the band enable nodes.** With a largest step of 5 ps or more,
one ring run in forty stopped with "timestep too small" at the enable node of the large unit
(xdco.eb0), whose gate couples to the fast unit nodes, and runs with the kit's inverters as
band drivers stopped at the inverter's internal drain node from 8 ps up. A shunt on every
node, gear integration, a smaller Newton damping and first-order integration did not help. The
fit runs every deck that holds the ring at a 3 ps largest step, and the VREG grid takes the
band nets from sources at the rails, which is what the kit inverters' static outputs give. The
VDD sensitivity runs keep the kit inverters.

**A DC sweep of VDD gave the bias's line sensitivity as VREFH's dropout.** A downward sweep of
the whole bias took 110 s and stopped at 0.54 V, and VREFH fell 1 % already at 0.66 V, because
the reference VX follows VDD at DC. In a droop the 35 kHz filter holds VX, so the fit ramps VDD
down at 1 mV/ns and reads the regulator's own headroom (20 mV at tt against 35 mV for a
0.25 mV/ns ramp, which lets the filter follow).

**The TDC deck did not run faster with longer steps.** With 5 or 10 ps the kit flip-flops of
the PFD stopped the run, as in the tdc bench, and at 3 ps the line's activity sets the cost
(about 7 CPU-seconds a nanosecond at tt). The deck therefore has no wake-up cycle (the first
cycle reads correctly from the zero start) and ten cycles in all.
## Random-jitter estimate

**The ring's noise had no flicker terms.** ngspice keeps each device's noise generators
only when `.noise` is given a points-per-summary count, so the first runs returned the total
alone and the split into thermal and flicker failed. The ring's noise runs now ask for a
summary at every point.

**The regulator's noise stopped short of 250 MHz.** Ten points a decade from 1 MHz end just
below 250 MHz, and the band check refused the run. The regulator's noise now runs from
100 kHz to 1 GHz and is interpolated onto the integration grid.

**Kicked edges were counted into the wrong cycles.** Numbering each edge by its time over a
guessed period went wrong by whole cycles after 100 cycles when the guess was 2 % off, and
the fit of the phase shifts failed. Edges are now counted in order, so a runt or a missed
edge shows up as a residual and fails the run.
## Logic, loop gains and lock flag

**The lock flag stayed up after a ratio write.** The restart reached the state machine one
cycle after the write and the flag one cycle later, so it stood for two cycles at the wrong
frequency. A CTRL write that changes ratio, enable, restart, manual mode or the manual band
and code now clears the flag at the write's own edge.

**The hold check looked at 20 cycles of 100.** The bench called its watch task twice and the
second call overwrote the flag count of the first. The hold task now adds both counts, so
the flag is checked over the whole 100 cycles and the error over the last 20.

**LOCK took longer at the lower gain.** With the integral set for a 1.2 MHz zero, the frequency
error left in the stored code by TRACK took up to 61 updates to remove (cold start at N = 6,
169 cycles). For the first 40 updates after FIX the integral now runs four times faster. The
first version tied this to the lock flag, and the 40 ps test modulation, which drops the flag,
switched it on during the bandwidth runs (peaking 2.1 to 2.5 dB), so it counts updates now.

**The zero-bin weight estimate was blind.** It first took the share of Q = 0 readings.
Q = 0 covers a whole step on each side of the sign threshold, so other readings only appear
when the jitter exceeds about a third of a step, and the weight sat at its floor for every
jitter of interest. The weight is now servoed on the signs of Q = 0 readings three to five
updates apart. Its first target was the sum of those three correlations instead of their
mean, which drove the weight to 1.

**The gain calibration scattered by up to 12 %.** The doublet's baseline is its end readings
times six, and their half-step quantization dominated the area's error. A doublet of seven
updates each way almost doubles the area for four more TRACK cycles, and the spread cases now
stay within 8 %.

**No lock at twice the nominal ring gain over TDC step.** At N = 4 with the ring 35 % fast
and the step 35 % small, BAND's vernier overshot by a factor of 2.1 and rang, and then TRACK
(0.4 of deadbeat) limit-cycled before its gain measurement. The vernier takes three quarters
of its estimate and TRACK 0.3 of deadbeat, which also shortened the worst lock time of the
sweep from 137 to 136 cycles.

**Open: the jittered bandwidth at N = 8 depends on the code's fraction.** With 2 ps of
jitter at an 11 ps step and a 2 ps modulation, starting the oscillator model at 2.19, 2.195,
2.2, 2.205 and 2.21 GHz settles the code at fractions of 3, 10, 10, 1 and 12 sixteenths, and
the bandwidth comes out 24 % low, 18 %, 20 % and 8 % high and 17 % low, with adapted weights
of 42 to 65/128. The first-order sigma-delta's periodic pattern adds a deterministic dither
to the jitter, which changes the bang-bang gain and also correlates the signs that the weight
servo reads. The bench's case at 2.2 GHz fails (+20 %) and stays in.
**No lock at 2.5 times the nominal ring gain over TDC step, around the model.** The model's
ring at tt already has 1.4 times the gain over step that the logic's constants assume
(1300 ppm a code, 10 ps), so the bench's spread with the ring 35 % steep and the step 35 %
small (gain_n4_ring135_step65 and gain_n8_ring135_step65) put BAND's vernier at 1.9 times
deadbeat. Its code moved from 128 to 94, 131, 91 and 137 and never settled, so TRACK never
measured the period or the DCO gain. The vernier now takes half of its estimate, which
converges up to four times the nominal gain over step, and both cases lock with loop gains
of 0.96 to 1.05 of set. Five eighths was also tried and left gain_n8_ring65_step65 at 1.115.
On the model bench with the fits at the three corners (lock and bandwidth only) the mean
lock time moved from 101.7 to 104.6 cycles at tt, 121.5 to 124.4 at ss and 110.5 to 109.0
at ff, and the worst from 146 to 149, 178 to 190 and 157 to 144.

**Open: the gain doublet reads low when it crosses the zero bin.** The doublet steps the
code toward zero phase, so at a low gain over step its readings run from one side of the
zero bin to the other (at N = 8, ring 65 %, from +32 to −98 ps and back). Every nonzero
reading of the fitted TDC is about half a step smaller than the decode assumes, with the
opposite sign on each side, so the area and the gain come out low and the loop gain high.
The same case read 1.085 of set on its own and 1.168 in the whole bench, where only the
20 ps analog grid's phase against the run differs, and gain_n4_ring65_step100 read 0.957
and 1.145. These two cases fail in the bench and are not listed. A doublet that steps away
from zero keeps its readings on one side, where the offset cancels in the baseline. Tried
alone on the 18 spread points (one point a run), it put 17 within 0.975 to 1.099 of set but
gain_n4_ring65_step100 at 1.219, which was not traced, so the logic keeps the old direction.

**A restarted preset loop started with its level shifter off centre.** The model's buffer
treated only the first ring start of a simulation as centred, so the second preset run on
the bench's FIX loop (fix_entry_minus_half_period) lost its first 4.6 ns of edges and began
627 ps late instead of 125 ps early. FIX read saturated codes and fell back to TRACK (lock
in 64 cycles against 60). The buffer now re-arms the centred start at every rise of the
loop's run input, and the case locks in 28 cycles.

**Open: the clean bandwidth with 40 ps of modulation sits at 15 MHz.** Around the model at
tt the bench reads 14.9 to 16.7 MHz over N = 4 to 8 in three runs, and which ratios fall just under
15 MHz changes with the start point that BAND leaves. We suspect the fitted zero bin, whose
1.48 steps a side the decode reads as one step, so every nonzero reading comes out about
half a step small, but this was not checked. The five bandwidth cases are listed misses
while they read 14 to 15 MHz, and the two jittered cases (+15 to +25 %) are listed misses
for the reason already given for N = 8.

## Block-bench run time

**A longer step stalled the div bench.** With a largest step of a fiftieth of the input
period (10 ps at 2 GHz, 5 ps at 4 GHz) the runs at ff and 0 °C stopped with "timestep too
small" at the inner drain node of the kit's CK driver (xck1.n_m0_d), 43 ps and 562 ps into
the run, and a 10 GΩ shunt on every node did not help. The 3 ps cap stays, so the bench
still takes about 3 CPU-minutes a run.

**The same in the bias bench.** A largest step of 0.5 or 1 ns stops about 1 ns after the enable
edge at the enable inverter's inner drain node (xen.n_m0_d), at tt and 0 °C. The 0.1 ns cap
stays. The bench takes under half a CPU-minute a run anyway.

**A 3.5 ps step moved the top of the ring's range.** At 3.5 ps (50 steps a cycle at 5.7 GHz)
the ring bench ran 17 % faster, but the top of bands 6 and 7 read 0.07 % low at tt, 0 °C and
wire 1, which is more than the 0.02 % that the 4-cycle reading scatters there. The
trapezoidal rule's error grows with the step, so the bench keeps 3 ps and saves its time on
the settling instead.
## Closed-loop benches, release 0.2

**The loop deck aborted at a 5 ps largest step.** With the step raised from 2 to 5 ps the
deck stopped with "timestep too small" about 3.1 ns into the run (at tt, with or without
REF edges), and at 2.2 ns when a `stop`/`resume` pair was placed at 2.0 ns. An uninterrupted
4 ns run at 5 ps finished, so the failure depends on the exact step sequence. The kit cells
in the deck (the REF driver, the logic's output buffers and the PFD's flip-flops) are the
extracted views, whose tiny parasitic capacitors gave the same trouble in the tdc bench. The
benches use 3 ps, which finished every run tried.

**No settling in chunks.** The plan was one run that stops every 10 reference cycles, tests
the settling rule in the control script and resumes until settled. Because `resume` is one
of the perturbations that trip the abort above, each deck is one transient of fixed length.
The loop bench reruns once, longer, when the first run has not settled.

**REF placed from a start run.** Without `resume`, REF's first edge cannot be placed in the
same run from FB's measured phase. A start run of 2.5 ns with REF held low gives FB's last
edge and the ring's period, and the main run repeats that start exactly (same presets and
initial conditions) before REF's first edge. The preset band, code and gains come from the
model, never from this run.

**The 40-cycle loop run could not settle.** At tt the errors ran from +10.8 ps at the first
REF edge to -4 ps, and the first 20 of them, which hold that start, average 8.4 ps above the
last 20, against the 2 ps of the settling rule. The bench then reruns with 60 cycles, which
costs 100 cycles in all. A start nearer the loop's resting error, or chunks once a resumed
run can be trusted, would save the rerun.

**The bandwidth moved in steps of a quarter.** The PI sum was rounded to a sixteenth of a
code, so a Q = 0 reading moved the code by 3, 4 or 5 sixteenths and nothing between. On the
model at tt (2 ps of jitter, 0.3-step modulation) KQ0 of 27 and 30 gave 14 and 22 MHz, and a
weight change of a few percent could jump the bandwidth by a quarter. The PI sum is now
formed in 1/256 code and its remainder below the sixteenth is carried to the next update,
so the code's running sum follows the exact sum and the gain is continuous.

**The bandwidth followed the TDC step across corners.** With KQ0 fixed at 34, the model
gave 18 to 20 MHz at ff, 20 to 21 at tt and 24 to 25 at ss at the 0.3-step modulation,
because the bang-bang gain of Q = 0 readings is the step over the jitter. The zero-bin
weight is now set on every entry to LOCK to 9.1 ps over the measured step (from the DCO
period in TDC steps), and KQ0 is 36.

**Open: the zero-bin weight's servo drifts.** Its agreement count hardly depends on the
weight at the present gains, so the window noise (about 32 counts in 1,024 pairs) walks the
weight down without a settling point. The model bench now holds the weight from the start
of its modulation, which is the weight the loop reached in jitter alone. A loop left
adapting for tens of microseconds will have a lower bandwidth than the rows report.

**Open: the bandwidth at 0.8 step is about 0.6 of that at 0.3 step.** With 2 ps of jitter
against an 8 to 10.5 ps step, Q = 0 readings act as a sign detector whose describing
function falls as one over the error's amplitude, and no Q = 1 readings occur at 0.8 step
at ss. KP at 120 raised the 0.8-step figure at tt to 17 to 21 MHz, and it also brought the
droop's largest error from 34 to 21 ps, but it left ss unchanged (KP 200 gave the same 12
MHz) and the logic's own bench then peaked 3.7 to 4.6 dB with 40 ps modulation. KP stays at
41. Note that the two loops disagree at 40 ps: the model at tt, N = 8 gives 15, 22.5 and 40
MHz at KP 41, 60 and 80, where the logic's bench gives 20.5 to 22.7 MHz at KP 41.

**A shorter frequency hold before FIX cost a jitter case.** Twelve readings in place of
twenty cut the worst lock at tt from 146 to 136 cycles on the model, but the logic's bench
case at N = 4 with 3 ps of jitter fell to 13 % under its clean bandwidth. The hold is
twenty again.

**The integral wound up in the droop at ss.** With the regulator at its dropout the code
can't raise the ring's frequency, so the error stood at 160 to 180 ps for the 100 ns of the
droop while the integral grew. After the droop it drove the error to −94 ps, and the flag
came back 180 cycles after the droop's start, without a band search. LOCK now integrates
only readings under six steps (x2 under 13), which the proportional path removes anyway,
and the same droop recovers in 77 cycles, of which the first 50 are the droop itself.

**Open: BAND can end on a held reading.** At ss with the ring 18 % slow (N = 7 and 8, some
start phases), two usable readings in a row were one reading held across a missing FB
edge, so the vernier read no drift and BAND ended in the wrong band. TRACK then ran the
code to its end and a second search followed, which makes the worst cold start at ss 178
cycles. Requiring equal REF and FB counts for the vernier stopped that case but lengthened
other searches (ff worst 185 cycles), so it was not kept.

**Open: supply ripple from 1.6 to 4 MHz.** With KQ0 at 36 the model at tt gives 23.5 ps
peak-to-peak with 10 mV of ripple, most of it at 1.6 and 2.6 MHz, where the needed
correction outruns what Q = 0 readings can give in one update and the error walks out to
the first bin. Without ripple the loop's own pattern (sigma-delta and the Q = 0 limit cycle)
is 4.2 to 7.0 ps at the three corners. At ss a ripple run at N = 4 slips cycles (mean period
27 ppm off), so the bench prints no figure there.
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
## Model fit, ring law at the operating point

**The loop deck's ring ran 0.22 % slow against the model.** Started in LOCK from the model's
settled state at tt (band 6, code 112 and 10/16), the start run read FB's period as 2004.5 ps.
An 8 ns run of the same deck showed three causes. First, the deck's initial conditions left
the bias's inner nodes (the VREFH regulator's amplifier, its pass gate and the start-up
chain) at zero, so VREFL and VREFH fell 1.0 and 0.7 mV in the first 0.6 ns and were still
0.4 mV low at 8 ns. VREF sat 0.77 mV below the DAC's line, although an operating point of the
bias and DAC puts it on the line at code 112 (508.57 mV, within 0.01 mV). Second, VREG was
still 0.3 mV below its later level in the 1 to 2 ns window where the period is read. Third,
the model read the ring 0.13 % slow there, because ln f was interpolated linearly between
grid points 32.5 mV apart and the ring's ln f bends (its slope falls from 3.8 to 2.5 /V over
the grid). The ring with the real regulator and its ring load, in the fit's own slew run,
agreed with the same law to 0.08 % slow at 512.6 mV, which the bend accounts for. The fix
starts the bias and DAC at an operating point of their own at the held code, and the model
blends the parabolas through neighbouring grid points, which meets both transistor runs to
0.003 %. Note that the DAC holds the whole code until REF's first edge, because the
fraction dithers on the reference clock, so the start run's period belongs to code 112 and
not to 112 and 10/16.

With both changes, the loop bench at tt (`signoff sim signoff/sadring.toml loop --corner tt -j 1`,
stopped after its start run) settled the model at band 6, code 110 and 13/16 with an
integral of 11/16, so the DAC held code 111 before REF's first edge. The start run, repeated
with the bias and DAC at the operating point of code 111, read FB's period as 2002.72 ps (schematic, tt),
against 2001.54 ps from the model at code 111 and 2000 ps at the dithered 111 and 8/16. The
remaining 0.06 % is VREG still settling in the 1 to 2 ns window where the period is read,
because the regulator's inner nodes still start at zero.

The new ring law moves the logic bench (run with Verilator at -j 1 on the committed typical
parameters, 52 cases) from 7 failures and 1 listed miss to 8 failures and none. With it,
phase_step_plus300ps, bandwidth_n6 and bandwidth_jitter_n8_2ps fail (the last one was the
listed miss, and its bandwidth error grew from 14.6 to 22.4 %), while bandwidth_n8 and
gain_n8_ring65_step100 now pass. The ring's local gain at the start points changed with the
law, and these cases sit near their limits. This was not resolved.

## Closed loop, release 0.2 integration

**The 40-cycle loop run did not settle at tt.** Started from the model's settled state, the
transistor ring ran about 0.05 % off the model's frequency, and the plain integral (its zero
near 1.2 MHz, about 65 updates) was still removing it at the end of 40 cycles: the errors
went from +13.6 ps down to +3.7 ps, 4.9 ps between the two 20-cycle means. The deck now
starts where acquisition hands over to LOCK, with the logic's fast integral of the first 40
updates armed (PRESET_GEAR), and at ss it then settles within 40 cycles (last 20 errors
within 2.6 ps, mean -0.34 ps). At tt the first 20 cycles still carry the start (mean 9.6 ps)
and the errors sit within 2 ps of zero from cycle 22, so the bench's 60-cycle run decides.

**Every fit and deck aborted at ff.** The kit's extracted REF driver stalled Newton
("timestep too small") in the fit's TDC deck and in the loop decks' start run at a 3 ps
step, with and without a 4 ps RC on the driver's input. Both run at a 2 ps step at ff now,
which costs about 40 % more there. The regulator-noise deck of the random-jitter estimate
had no operating point at ff (stalled at the band nets); a 1 Tohm shunt on every node lets it
converge, and its noise is far below the devices'.


**The 3 ps step at ff, tried again.** The stall is not the REF driver's alone. In decks cut
from the ff loop bench's run folder (schematic, ff, 0 °C, wire 1), the start run stopped at
1.916 ns with REF still held, and the last accepted points showed the extracted kit
inverters ringing from one step to the next, as the trapezoidal rule leaves their
sub-femtofarad nodes undamped. In the TDC deck the REF driver's input net rang by 0.6 µV
about 0 V, within the 1 µV node tolerance, and refn was the node named at the stall. In the
loop deck the logic's buffer pair on D0 rang by 0.16 mV. Each change below only moved the
stall, since any small change of a deck moves it.

| Try, at a 3 ps step | TDC deck | Loop deck, 10 cycles |
|---|---|---|
| as before: INVx2 driver behind the 4 ps RC | stall at 1.26 ns | start stalls at 1.916 ns |
| no RC | stall at 17.4 ns | |
| INVx1 SL driver behind the RC | stall at 19.5 ns | |
| INVx1 then INVx2 in series | stall at 3.55 ns | |
| 2 Mohm to each rail on the drivers' outputs | ran once, then stalled at 17.3 ns with the resistors scaled by rfac | stall at 5.09 ns (D0 buffers), and at 1.916 ns with the same on all 22 buffer pairs |
| xmu = 0.3, 0.4, 0.45, 0.49 | stalls at 53 ps (0.4), 5.14 ns, 3.07 ns | stalls at 0.37 ns (0.3), 4.00 ns (0.4), 1.08 ns (0.45) |
| trtol = 50, vntol = 10 µV, abstol = 0.1 nA, pivrel = 0.1, Sparse for KLU | stalls at 1.19 to 1.26 ns | |
| trtol = 1000, itl4 = 100 | | start stalls at 1.916 ns |
| rshunt = 10 Gohm | (in the deck already) | start stalls at 2.10 ns |
| gear | stall at 1.22 ns | |
| chgtol = 0.1 fC | runs, 144 s | stopped by hand at 3.0 ns, 2.5 times the 2 ps cost so far |
| xmu = 0.4 and chgtol = 1 fC | | stopped by hand at 6.9 ns, 1.4 times the 2 ps cost so far |
| reltol = 1e-4 | runs, 99 s against 121 s at 2 ps | stopped by hand at 7.5 ns, 57 s a cycle against 35 s at 2 ps |
| reltol = 3e-4, 5e-4 | | runs, 428 and 381 s against 393 s at 2 ps, errors 0.9 to 2.9 ps above the 2 ps run's |

The trtol setting does nothing in the loop decks, because ngspice sets trtol to 1 wherever
XSPICE devices are present. The loop decks stay at a 2 ps step at ff. The settings that kept
them running at 3 ps cost more than the 2 ps step or saved 3 %, and at 3 ps the phase errors
of the first 10 cycles (11.6 to 18.0 ps with reltol = 5e-4) drifted up to 2.9 ps from those
at 2 ps (9.3 to 16.7 ps), against the 0.5 ps we would accept. The two 3 ps runs agree within
0.3 ps, so the drift comes from the step and not from reltol.

The fit's TDC deck also ran through at 3 ps with reltol = 1e-4 at tt, ss and ff (and at ff
with wire 2, and with 105 °C and wire 2), in 87 to 99 CPU-seconds against 113 to 121 at
2 ps. It moved the fitted TDC, though: the 400 ps lead read one code less at ss and ff, the
step about 3 %, the zero-bin edges up to 2 ps and the PFD delay 0.4 to 0.5 ps. That is too
much change for half a CPU-minute a fit, so the fit keeps 2 ps for its TDC deck.

**The rerun cost the loop bench 40 cycles.** A 40-cycle run that had not settled was thrown
away and a 60-cycle run started from the beginning, 100 cycles in all at tt and ff, which
made the ff deck CI's longest job (a clean-clone CI took 71 minutes). The bench now runs 60
cycles once and reads the figures at the first count of at least 40 where the settling
rule holds. A run stopped there would have held exactly these errors, and the lock flag must
still hold to the end of the 60 cycles.

**The model bench at ss printed nothing.** Its ripple run at N = 8 and 1.6 MHz read a mean
CKOUT period 22 ppm off the locked one, and the TIE measure refused anything past 20 ppm as a
lost lock, so the bench exited non-zero and signoff dropped every figure of that corner. With
64 ps of TIE the window's ends alone move the mean period by that much. The measure now
refuses only a drift of half a period between the first and last edges, which a slipped
cycle always gives.

**Each corner ran the same fit three times.** The loop, step and model benches each fitted
the blocks at their corner, about 4 CPU-minutes apiece. The first bench of a corner now
runs the fit and leaves it under build/fits, keyed by a digest of the corner's header,
netlist and the fit's sources, and the others wait for it and read it.
## Logic, lock time at the corners

The figures below come from the model bench with the fits of this tree at each corner
(`python3 benches/model.py --params <corner fit> --only lock`, model, no transistors) and from
the logic's bench (`make rtl-test`, model at the committed typical parameters).

**BAND ended on a held reading (ss, 184 cycles).** At ss, N = 8 and start phase 0, FB ran 18 %
slow, so one REF cycle had no FB edge and its reading was the previous one, held. The two
equal readings were taken as a vernier pair with no drift, BAND finished in band 5 at code 128,
TRACK ran the code to 255 and a second search followed. An equal pair now counts only when the
reading before it was equal as well, since a held reading repeats once and a true zero drift
repeats for longer. The case then locks in 109 cycles (106 with the final changes).

**TRACK never measured the period (ss, N = 5).** The first readings after SYNC were saturated
(590 and 643 ps), so the period measurement on the first wrap had no usable pair, and without a
measured period TRACK only wrapped on saturated readings. The phase then grew to 537 ps while
the code converged, and FIX spent 37 cycles removing more than a DCO period. Before the period
is measured TRACK now wraps beyond a whole nominal period, which gives the measurement another
chance and keeps a true period of up to twice nominal from wrapping back and forth. The worst
cold start at ss went from 161 to 140 cycles.

**FIX toggled one bin out (ff, 152 cycles).** At ff, N = 7 and start phase 5, the stored code
from TRACK was about half a code high, and FIX toggled between one and two codes below it, which
held the phase at −12.7 ps, just outside the 10.1 ps zero bin, for 20 updates. FIX now also
ends on a Q = 1 reading within one code of the stored code. The lock flag already counts Q = 1
as inside, and LOCK's integral removes the stored code's error. The worst at ff went to 138.

**A coarse window within one edge was tried and dropped.** Keeping band and code when the short
window's count differs by one edge (13 %, within its quantization) left the long window to
decide. At tt, N = 8 the ring was then 8 % slow, too far for two usable readings in a row, so
the long window ran its 32 cycles, and the worst went to 154 at tt and 158 at ss. Not kept.

**A frequency hold of 16 readings was tried and dropped.** With the three changes above, a
hold of 16 readings in place of 20 took the worst cold starts to 137 (tt), 136 (ss) and 134
(ff) cycles. The technique declares frequency lock after 20 updates within one step, so the
hold stays at 20, which gives 141, 140 and 138 cycles (model bench, lock sweep on the fits of
the release's clean-clone run). The droop's relock at tt moves in steps with any change of
where acquisition leaves the loop: 64 cycles before these changes, 97 with the shorter hold
and 93 with the three changes alone, because after the droop the error rests near −22 ps for
about 30 cycles and touches the gross limit once, which drops the flag. Its largest error
stays at 34.6 ps, and ss (77) and ff (66 to 67) hardly move.

**The hold back at 20 moved the logic's bench.** With the hold at 20 readings, the gain
doublet case gain_n8_ring65_step100 reads 1.061 of set and passes, and bandwidth_jitter_n8_2ps
fails instead: 21.1 MHz with 2 ps of jitter against 14.2 MHz clean, 48 % apart, past the 30 %
its listed miss allows. That is the open dependence of the jittered bandwidth at N = 8 on the
code's fraction (see "Logic, loop gains and lock flag"), so the bench still has one failure.

**A decode that reads the zero bin as 1.5 steps was tried and dropped.** Adding a half step to
every nonzero reading (the tt fit's zero bin) in the decode broke acquisition at tt and ss
(worst 219 and 421 cycles, lock not held at ss, N = 8). It was not traced. Not kept.

**Open: the gain doublet still reads low at N = 8, ring 65 %.** Three calibration changes were
tried on top of the acquisition above, each with the logic's bench (52 cases) and the second
also with the model bench at the three corners. None is kept, and
gain_n8_ring65_step100 still fails.

- The doublet's readings on the far side of zero from its start were moved outward by a half
  step, which is twice a quarter-step excess of the zero bin (the fits give 1.17, 1.18 and
  1.50 steps a side at ss, ff and tt, where the decode assumes one). The 18 spread cases read
  0.957 to 1.101 of set with the 20-reading hold, with gain_n8_ring65_step100 at 1.101. The
  truer gain lowered the clean bandwidth at N = 8 to 13.4 MHz, below its listed miss, so
  bandwidth_n8 and bandwidth_jitter_n8_2ps (+40 %) failed. With the 16-reading hold the case
  read 1.103, and bandwidth_n8 and bandwidth_jitter_n4_3ps (+36.6 %) failed.
- The same doublet change with LOCK taking every nonzero reading a quarter step further out
  (the PI works in quarter steps). The bench kept one failure, gain_n8_ring65_step100 at 1.103
  of set, and the other 17 spread cases read 0.959 to 1.063. bandwidth_n4 passed at 16.3 MHz,
  and the listed misses fell from 5 to 3. On the model the worst bandwidth moved from 12.57 to
  12.71 MHz at tt, 12.26 to 11.84 at ss and 14.83 to 15.00 at ff, peaking stayed under
  0.86 dB, the droop's relock read 65, 76 and 58 cycles and the supply-induced jitter 28.1,
  52.5 and 10.1 ps. Not kept, because the ss bandwidth came out lower and the failing case
  was not cured.
- As the second, with zero-bin readings on the far side moved as well. The spread cases
  did not change beyond 0.6 %, gain_n8_ring65_step100 read 1.103, and
  bandwidth_jitter_n4_3ps failed at +31.3 %. Not kept.

In this case the period reads 8.62 ps a step against 9.09 and the gain 214/1024 against 236
even with the far side moved, so the doublet's own quantization (about 8 %) and the period
measurement are left, and neither was traced.
## Circuit fault for the model

**A regulator slip made the model bench fail, not miss.** The first circuit fault aimed at
the peaking row wrote the wire load on VREG in nanofarads, so about 1 nF sat beside the
145 pF decap. At ss the fit read the regulator at 34 MHz against 306 MHz, and the model's
peaking rose to 2.10 to 3.24 dB at N = 5..8, but at N = 4 the loop lost lock under the
0.8-step modulation, so the bench exited with an error and left every row of the corner
unmeasured, which is a crash and no catch. The patch was deleted once the TDC driver slip
below caught through the fit.

**The first two TDC slips moved the step too little or too far.** Before the fault was
planted, two slips in the TDC's delay stage were measured with the tdc bench at ss, 105 °C
and wire 1 (`signoff sim signoff/sadring.toml tdc --corner ss --at temp=105 --at wire=1 -j 1`,
schematic). The load pair drawn with 80 fins each instead of 40 gave a step of 15.3 ps, about
1.5 times the clean fit's 10.3 ps at ss, because the resistor and the driver only charge part
of the delay. That puts the random-jitter estimate at about 5.0 ps, too close to its limit for
a fault. The driver drawn with 2 fins instead of 20 gave taps 34.7 ps apart, so 34 of the
bench's 112 tap crossings fell outside its window and ngspice exited with an error, which is
a crash and no catch. The driver at 4 fins doubles the step and keeps the model locked at
every ratio, and that slip is the planted fault (tests/faults/tdc_driver_four_fins.patch).

## Ripple bench

**The ring moves about three times the limit at 200 MHz.** The first runs of the ripple
bench on release 0.2's regulator, VREF path and ring read dev_max_pct = 0.143 % at ss,
105 °C, wire 2 (`signoff sim signoff/sadring.toml ripple --corner ss --at temp=105 --at wire=2 -j 1`,
schematic, 4 ps step) and 0.157 % at tt, 25 °C, wire 1 (same command at tt, 3 ps step),
both in the highest band at 200 MHz, with 0.171 and 0.184 % at CKOUT. The deviation rises with the ripple
frequency (at tt: 0.025 to 0.04 % from 10 to 50 MHz, 0.079 % at 100 MHz, 0.12 % at 150 MHz)
and is the same in both bands. It follows VREG's own ripple, which the bench prints: the
ring reads 3.0 /V of VREG at tt and 2.6 /V at ss in every segment, and the regulator with
the ring as its load passes 0.53 mV of the 10 mV at 200 MHz (25 dB) and 0.27 mV at 100 MHz
(31 dB). The row needs about 36 dB at 3 /V. At ss the 10 MHz segments also read 0.062 to
0.070 % (32 dB), more than at 20 MHz, which was not traced. The regulator and VREF path
redesign of release 0.3 addresses the row; until then it stays on the pending list.

**A largest step above 4 ps stopped the run.** At tt a largest step of 5, 6 or 8 ps
stopped the transient within its first 4 ns, some runs with "timestep too small" and
others with no message at all, where 4 ps (54 points a cycle in the highest band at code
128) ran at ss. The deck checks its stop time, and the measurement checks it again.

**The kit inverters with a high output stalled Newton.** The first runs drove EN through
a kit inverter like the band bits. At tt that run stopped at 98 ns and at ff at 38 ns with
"timestep too small" at the inverter's NMOS drain node (xen.n_m0_d), also with ngspice's
node shunts (rshunt, cshunt) set. EN is now tied to VDD, as in the ldo bench, and then ff
stopped at 45 ns at the same node of B0's driver (xb0.n_m0_d), and at 0.8 ns with trap
damping (xmu = 0.4). Both nodes belong to inverters whose output is held high on the rippled
supply, with the extracted drain network's 0.03 ohm segments. The same tt run with a 3 ps
step then ran to its end (22.5 CPU-minutes), and the committed deck uses 3 ps. At ff a 2 ps
step ran 30 minutes without a stall and was stopped by the bench's time-out before its end.
ff has not been run at 3 ps.

**The bench costs 15 to 23 CPU-minutes a run, three to four times its plan.** The schedule
needs one period of 10 MHz and one of 20 MHz in each band, so 440 ns of transient, and a
point costs 8.5 ms (934 s at 4 ps at ss, 1351 s at 3 ps at tt). Removing the DAC from a 6 ns test run cut its CPU time from 15.3 to
4.2 s, so the DAC's 500 or so devices take about 73 % of every point while its code does
not change. With 12 runs in CI this is about 4.5 CPU-hours at 3 ps.

**The simulator's period noise is a pattern, not white.** With a fixed 4 ps step the
period error repeats with the step's phase against the cycle (every 4 cycles at 4.6 GHz),
0.057 % rms in the highest band at tt and 0.017 % in the lowest. The white-noise standard
error of the fit read that as 0.0125 % at 50 MHz, above the 0.0083 % the fit must resolve,
and the run gave no figure. The standard error is now taken from the residual averaged over
tenths of a ripple period, which leaves the fast pattern out and keeps slow noise in
(0.0046 % at most at tt). If a corner's ring period and the step beat near a ripple
frequency, the pattern would pass for ripple. The bench does not guard against that beyond
the printed noise floor.

**Two rings on one DAC lost the operating point with the ring bench's node hints.** Both
bands now run at once, each on its own regulator, ring and buffer, from one bias and one
DAC. With the node hints of the ring bench (VREF, VREG, the bias and the buffers) the
operating point failed at tt and ff, 0 °C and at tt, 25 °C, through gmin and source
stepping, with singular-matrix warnings in the DAC and the ring. Without any node hint it
converged at tt at VREF 0.517 V and VREG 0.519 V (release 0.2's ring), so the deck keeps
only the ring's initial conditions.

**Nothing tried made a 4 ps step run through.** With the two rings and trap, the run
stopped with "timestep too small" at 19.5 ns at tt (xh0.n_m0_d) and at 10.3 ns at ff, 0 °C
(xl0.n_m0_d), also with 100 Newton iterations a point (itl4) in place of 10. Gear stopped
at 0.4 ns at tt (at xl1.n_m0_d, a driver whose output is low) and at 3.5 ns at ff. A
tighter truncation-error control (trtol = 1) stopped at 3.1 ns at ff. Tying the drivers'
inputs to the rails through 1 kOhm and 4 fF, as the tdc bench feeds its drivers, moved the
trouble node to that RC's node and stopped at 8.75 ns at ff (release 0.2's ring) and
8.77 ns at tt (the 20 nm ring), after spending 4 to 8 times the CPU a nanosecond. The deck
therefore runs at 3 ps and at 2 ps at ff, the steps that ran through before, and it reads
the corner from the supply (0.735 V only at ff) because a plain deck has no corner name.

**Both bands at once cut a run to about two thirds, not to a third.** On the 20 nm ring at
tt, 25 °C, wire 1 (`signoff sim signoff/sadring.toml ripple --corner tt --at temp=25 --at wire=1 -j 1`,
schematic, 3 ps) the run took 922 s of analysis time for 73 804 points, 12.5 ms a point,
against 1351 s and 9.2 ms a point for one band after the other on release 0.2's ring. The
step stays at its largest nearly everywhere, so the cost is set by the number of points
and by the devices at every point, of which the two rings now carry twice the units of
release 0.2's ring. That run read dev_max_pct = 0.185 % (0.211 % at CKOUT) in the highest
band at 200 MHz, 0.185 % in the lowest, with VREG's ripple at 0.60 mV (24.4 dB) and VREF's
own at 0.54 mV, so VREF alone carries nearly as much ripple at 200 MHz as VREG does.
At ff, 0 °C, wire 1 (the same command with `--corner ff --at temp=0 --at wire=1`, 2 ps) the
run went through to its end for the first time, in 1460 s for 110 693 points (13.2 ms a
point), and read 0.167 % in the lowest band at 200 MHz (0.185 % at CKOUT), 25.4 dB at VREG
and 0.47 mV on VREF. At ss, 105 °C, wire 2 (3 ps) it took 886 s for 73 806 points and read
0.152 % in the highest band at 200 MHz (0.174 % at CKOUT), 24.6 dB at VREG.

**The second regulator input adds about 5 % to VREF's ripple and 4 % to the figure.** The
bench's tt deck as signoff wrote it (20 nm ring, 25 °C, wire 1) was cut to its 200 MHz
segment (18 ns at 3 ps, read from 6 to 18 ns by the bench's own fit) and run with both
copies and with the highest band's copy alone, by plain ngspice in the run folder. VREF
carried 0.537 mV with two regulator inputs and 0.512 mV with one (+5 %), VREG 0.596 and
0.571 mV, and the highest band's deviation read 0.185 and 0.178 % (+4 %, fit error
0.001 %). The bench's figure is therefore about 4 % above that of one regulator on its DAC.
No dummy stands in to hide it, and the deck says so.

## Crossings and the doubled-load runs

The passive crossings were first run as `signoff sim signoff/sadring.toml ldo --corner ss
--at rfac=0.85 --at cfac=0.90 --at temp=105 --at wire=1`. signoff refused it with "the deck
of bench ldo never uses {cfac}", because it looks for a condition's name in the bench deck
alone, and the regulator's decap (145 pF times cfac) sits in the cell under it. The ring,
div and bias decks would be refused in the same way. `make crossings` now gives each
crossing a corner of its own, in a configuration under build/crossings that includes the
project's, so rfac and cfac reach every deck and cell as the locked corners' do. The run's
deck (run.sp) shows `.param rfac=0.85` and `.param cfac=0.9` ahead of the cells, and the
cells use {850*rfac} and {145p*cfac}. Note also that commas in `--at` separate the values
of one sweep, so `--at temp=0,vdd=0.665` is refused ("at.temp takes numbers") and every
condition needs its own `--at`.

**The loop at ss with doubled loads stopped at its start.** `make loop-wire2` at commit
ca5c243 ran the fit at wire 2, then both decks stopped at 11.8 ns with "no FB edge within half
a period of the REF edge": the start run had read FB's period as 2065 ps against REF's
2000 ps. The first clean-clone CI of release 0.3 failed the same way at all three corners
(2094, 2064 and 2115 ps at tt, ss and ff). The decks start from initial conditions, and the
new regulator's NB filter (4 Mohm, 0.125 pF) had none, so it started empty and starved the
error amplifier for the whole run, with VREG low. The references' operating point now
includes the regulator, loaded with 450 ohm for the ring, and the decks start its inner
nodes from there. The loop at wire 2 was not rerun after the fix, so no locked, static phase
error or step figure exists for it yet.

## Rows left open by release 0.2

The figures below come from the model bench on the corner fits of the release's clean-clone
run (`python3 benches/model.py --params <corner fit> --only lock,bandwidth`, model, no
transistors) and from the logic's bench (`make rtl-test`, model at the committed typical
parameters). A bandwidth range spans both modulation amplitudes at every ratio.

**bandwidth, attempt 1:** Two causes were found. The model loop kept its own defaults for the
logic's gains (KP 41, KI 40, KQ0 41), so both benches had run KQ0 at 41 since KQ0 was set to
36 in the logic. The row's figures of release 0.2 belong to KQ0 = 41. The main cause is the
sign detector. Sub-step modulation never leaves the zero bin (1.17 to 1.5 steps a side), so
the loop is bang-bang, and the 0.8-step modulation gave 12.0 to 16.6 MHz where 0.3 step gave
22.6 to 26.4 MHz at the three corners. Changing KQ0 alone moves both together (KQ0 24 gave
12.5 and 8.1 MHz at tt, N = 4, and KQ0 48 gave 26.2 and 15.5 MHz). The fix is an adaptive
step for Q = 0 readings, as in an adaptive delta modulator. A Q = 0 reading that ends a run
of three of one sign raises a boost by one eighth of KQ0 and any other reading lowers it by
two eighths. Jitter alone seldom makes such runs, and a larger error does. A run of four or
a boost of at most one KQ0 left the 0.8-step bandwidth 14.6 to 17.3 MHz against 20.2 to 21.8
MHz at 0.3 step (tt and ss, N = 5 and 7). With runs of three, at most 16 eighths and KQ0 28,
the model loop taking the logic's gains, the bandwidth was 18.8 to 24.0 MHz at tt, 17.9 to
24.4 at ss and 18.7 to 21.5 at ff, peaking at most 1.26 dB, and lock time 141, 140 and 138
cycles. The row is met.

**rtl_tests, attempt 1:** The logic's bench judges the jittered bandwidth (2 ps of modulation)
against the clean one with 40 ps of modulation, which is mostly linear readings. Those read
half a step small through the wide zero bin, so the clean loop sat at 14.1 to 16.2 MHz while
the Q = 0 path now gives about 20. KP was raised from 41 to 53 (0.21 of the error an update).
Every bandwidth case then passed (18.5 to 21.3 MHz clean, the jittered cases +2.5 and −7.3 %),
and the model bench kept 18.6 to 24.2 MHz at tt, 18.9 to 23.6 at ss and 19.0 to 21.6 at ff,
with the droop's relock at 62, 73 and 0 cycles. But gain_n8_ring65_step100 failed at 1.172
of set (DCO gain 201/1024 against 235.6), the open doublet error of release 0.2, which moves
with the run's timing (1.061 in the run before).

**rtl_tests, attempt 2:** The doublet was turned to step away from zero first, so its readings
stay on one side of the zero bin and the bin's excess cancels against the baseline. 17 of the
18 spread points read 0.980 to 1.037 of set, and gain_n4_ring65_step100 failed at 1.102 (DCO
gain 219 against 241.2). Its trace showed why. It started on a Q = 0 reading of +1 half step,
rose to +23 and came back to −5, because the ring drifted 6 half steps over the doublet, so
twelve positive readings each came out a half step small.

**rtl_tests, attempt 3:** As attempt 2, with the doublet's readings summed in quarter steps and
every nonzero reading taken a quarter step further out (between the excess of 0.17 step at
ss and ff and 0.5 at tt). All 18 spread points read 0.973 to 1.045 of set, and the bench has
no failure in 52 cases. The one listed miss is bandwidth_jitter_n4_3ps, 16.3 MHz against
20.0 clean (−18.6 %), where 3 ps of jitter lowers the Q = 0 gain more than the weight's servo
restores (150/128 after 32,768 cycles).

**bandwidth, attempt 2:** The calibration of rtl_tests attempt 3 reads the gain a few percent
higher at tt, and the boost then spread the tt bandwidth to 17.4 to 25.1 MHz (N = 6, 0.8 step,
over the limit, on a flat stretch of the response from 20 to 25 MHz). A boost of at most 12
eighths with KQ0 29 gave 15.6 to 21.1 MHz at tt, 17.5 to 23.3 at ss and 18.1 to 21.6 at ff.
At most 14 eighths with KQ0 29 is kept: 18.1 to 23.2 MHz at tt, 18.8 to 23.2 at ss and 18.6
to 21.4 at ff, peaking at most 1.22 dB. Lock time is 142, 148 and 139 cycles. At ss, N = 5,
start phase 1 FIX now takes 9 updates where it took 1, from the phase that TRACK leaves, and
that case sets the 148. The droop's relock is 65, 73 and 60 cycles (93, 77 and 66 before),
still outside its limit. With the PI gains written at 0.85 and 1.15 of nominal the bandwidth
spans 16.1 to 26.3 MHz over the three corners (printed by the bench, not judged).
## TDC sequence, release 0.3

**Attempt 1: the samplers' keepers held the last code.** At ff, 105 °C and wire 2, leads of
±15 ps read Q = 0 where the long leads put the first boundary at 11.9 to 13.0 ps. START was
not the cause there. A copy of the tdc bench that printed START, STOP, the tap 0 crossing
and the sampler clock every cycle (schematic, ff, 105 °C, wire 2, not committed) showed
START at ±15 ps only 0.07 ps earlier than at long leads and STOP 0.1 ps later. START came
early by 3.0 ps at a lead of 0, 1.6 ps at ±3, 0.6 ps at ±6 and 0.2 ps at ±9, where the codes
are 0 anyway. The same deck run once with the bench's own lead order and once with leads of
both signs falling in size from 143 ps to 0 put tap 0's crossing 4.8 ps after the sampler
clock at ±15 ps in both runs, to 0.01 ps. Q0 read 0 in the bench's order, where the cycles
before read Q0 = 0, and 1 in the falling order, where they read 1. The falling order also
read Q1 = 1 at ±20 ps, where tap 0 crossed at the clock and tap 1 one 9.3 ps step later.
Each sampler's static keeper (RVT, 1 fin, driven from Q) fights the output stage while the
clock is high, so when a tap's edge races the clock and the dynamic node is only part
discharged, the decision leans to the code held from the cycle before.

The keeper now gets a series pmos on the clock and a series nmos on the clock driver's
inverted node (stop3), both at the rails, so it only holds Q while the clock is low. A
58-fin gate on the launch buffer's third node carries the load that the keepers add to
stop3, so START and STOP still reach the line and the samplers with about the same delay.
This met the row at all 12 conditions. The tdc bench, one condition a run
(`signoff sim signoff/sadring.toml tdc --corner C -j 1 --at temp=T --at wire=W`,
schematic), read:

| corner | temp (°C) | wire | seq_errors | step_max_ps | range_ps | zero_bin_fb_ps | zero_bin_ref_ps |
|---|---|---|---|---|---|---|---|
| tt | 0 | 1 | 0 | 8.986 | 500.2 | 12.08 | 11.51 |
| tt | 0 | 2 | 0 | 9.430 | 520.6 | 7.82 | 5.79 |
| tt | 105 | 1 | 0 | 9.540 | 534.2 | 16.18 | 12.62 |
| tt | 105 | 2 | 0 | 9.999 | 561.7 | 12.19 | 12.30 |
| ss | 0 | 1 | 0 | 9.676 | 544.3 | 14.84 | 14.23 |
| ss | 0 | 2 | 0 | 10.268 | 568.6 | 4.91 | 7.16 |
| ss | 105 | 1 | 0 | 10.337 | 578.2 | 14.67 | 11.07 |
| ss | 105 | 2 | 0 | 10.997 | 612.4 | 9.81 | 9.78 |
| ff | 0 | 1 | 0 | 8.533 | 473.8 | 12.30 | 13.98 |
| ff | 0 | 2 | 0 | 8.895 | 491.1 | 8.73 | 9.70 |
| ff | 105 | 1 | 0 | 8.996 | 500.7 | 11.90 | 11.20 |
| ff | 105 | 2 | 0 | 9.365 | 519.3 | 8.42 | 11.92 |

The worst step (10.997 ps at ss, 105 °C, wire 2) and the worst range (473.8 ps at ff, 0 °C,
wire 1) read the same as in release 0.2. The zero bins are the midpoints of
the sampling-point brackets, which are up to 10 ps wide where few long leads end near a
boundary. Every sign in the sequence was right, including the leads of ±2 ps, so the zero
crossing stays within ±2 ps. The mc bench at ss (`signoff sim signoff/sadring.toml mc
--corner ss -j 1`, 30 seeds, schematic) read a static phase error of 0.91 ps mean and
1.79 ps sigma, so 6.29 ps at 3 sigma against 4.56 ps in release 0.2. Its crossings fall on
the midpoints of its lead grid (0, ±2 and ±4.6 ps), and we did not compare them seed by
seed with release 0.2's.
## Oscillator at 20 nm, release 0.3

**The window scaled from release 0.2 came out 7 mV high.** The first divider ratio for VREFH
(1.318) was scaled from release 0.2's VREG at the top code and aimed at 0.510 V, but the ring
bench read 0.5166 V at ss, 105 °C and wire 2, over the 0.515 V that leaves the VREFH
regulator 100 mV through the droop. VREG at the top code did not scale with the ratio, and
the cause was not traced. The ratio is now 1.295, set from that measured figure, and the
bench reads 0.508 V.

**The lower window raised the tuning gain at tt.** With the window moved down by about 75 mV,
the units' stacked SLVT devices and an LVT gate load gave S = 3.35 /V at tt from codes 0 and
255, against 3.10 /V in release 0.2 (0.455 to 0.582 V), because the drive sits nearer its
threshold. LVT data devices are no remedy, since they run below 1 GHz in band 0 at 0.38 V
(design sweep at tt).
An RVT load, whose inverted share of the swing grows across the window, brings S to
3.28 /V. Scaling every unit and the load together by 1.5 or 2 left S at 3.26 /V in a design
sweep, because at the same frequency the load keeps the same share of the node's
capacitance. S at tt stays about 6 % above release 0.2, while at ss it is 3 % lower
(2.69 against 2.75 /V at 105 °C and wire 2).

**The band table moved with the ring, and the logic's bench needed a new fit.** Over the
new window each ratio's frequency is held at ss and ff by one band only, so the band table
changed from {5, 4, 3, 1, 0} to {7, 6, 4, 3, 1} for N = 8 down to 4, which puts each ratio
between code 55 and 96 at tt. Around the release 0.2 parameters (the old ring) the logic's
bench then failed bandwidth_n8 (13.8 MHz) and gain_n4_ring65_step135 (1.103 of set).
model/sadring_params_tt.svh was regenerated from the tt fit of the new ring, and the
bench's start points follow it.

**The drift case ran out of band 7 at tt.** With a load of 860 fins a side the top of band
7 at tt was 4.98 GHz, and drift_across_band, which slows the ring by 160 codes of 1300 ppm
(19 %) in lock at N = 8, needs 4.93 GHz. The loop ended at code 255 with 2 ns of error. The
load is now 800 fins, so the ring is 3.7 % faster and 4.93 GHz sits at code 208 at tt.

**The ring bench's operating point failed at ss and 0 °C.** With code 0 at 0.388 V, the
bench's initial ring node of 0.4 V sat above VREG, and the transient operating point failed
("timestep too small") at ss, 0 °C and both wire loads. The ring nodes now start at 0, 0.15
and 0.3 V. The fit, jitter and closed-loop decks still start them at 0, 0.2 and 0.4 V, which
converged in the tt fit.
## Regulator and VREF path, release 0.3

All figures here are from the schematic on the ldo bench (`signoff sim signoff/sadring.toml
ldo`) or from split-supply test decks outside the project, one corner at a time.

- Regulator rejection at ss 105 C was 29 dB at a 0.515 V reference and 3.5 mA. A test deck
  with every VDD pin of the regulator on its own source showed single paths of -2 to -18 dB
  that cancel: the first stage's two loads (+0.76 and -0.82 V/V at VREG), the second stage
  and the pass device with its gate mirror. The cause was their mismatch, not loop gain. The
  pass device's DIBL (gds about 1.9 times its current per volt at 150 mV) alone limits the
  rejection to about 34 dB with the loop's 0.37 S. Fixes kept: the gate mirror's drain held
  near VREG by a cascode (Nx), so it sees the pass device's drain voltage and cancels its
  supply current; Nn3 cascoded; the first stage stacked; Np2 sized so that out1 sits at mir
  at the heavy load. In that test deck (bias on a clean supply) ss 105 C reached 52 to 63 dB.
- A cascode gate at VREG left the regulator a second operating point with VREG at zero and
  the pass device off, found by an operating point of the VREF path deck. Fix: the cascode
  bias is two NMOS diodes fed from VDD through a resistor.
- The stacked first stage raised the loop gain threefold at tt and fivefold at ff: 1.1 GHz
  light and 2.1 GHz heavy at ff 0 C with 33 degrees of phase margin. A resistor from out1 to
  mir sets the gain. At 30 kohm the ss bandwidth fell to 55 MHz and the rejection with it, so
  the rejection is still loop-gain bound. Kept: 1.5 Mohm, and a 1.5 ohm series resistance in
  the decap for a zero near 1 GHz (ff 0 C heavy: 46.5 degrees; ss 105 C light: 223 MHz).
- The bias's supply ripple on NB cost the regulator about 8 dB at light load (43.8 dB on the
  bench against 52 dB with a clean bias). NB is now filtered at 300 kHz inside the regulator,
  which helps only above about 1 MHz.
- The VREF path is the weak part: 33 dB at ss 105 C and 40 to 45 dB at tt and ff on the bench
  at 1 MHz. With VREFH at 0.59 V at ss the VREFH regulator has 75 mV and drops out. With R4
  and R5 changed only in a test copy to put VREFH at 0.511 V, the split test showed the
  VREFH regulator's load pair (+0.91 and -0.97 V/V) and pass device (+0.07 V/V), and the
  beta multiplier (+0.06 and -0.06 V/V). Npr at the loads' current density and a stacked
  amplifier took that deck from 35 to 45 dB at code 255 and from 42 to 54 dB at code 0. Not
  enough for 48 dB together with the regulator.
- The ldo bench's ring load first took 2.5 CPU-minutes a load (one 16 ns transient with the
  real regulator). It now runs both rings in one 6.3 ns transient on sources at the two
  VREF levels, about 40 CPU-seconds. Its operating point did not converge at tt with the
  rings' metastable state, so the transient starts from initial conditions.
- At ss 0 C the bench fails: the operating point of the dropout point at a 0.655 V reference
  does not converge with the VREF path in the deck, even swept up from the 0.615 V point.
  The bandwidth and rejection figures of that run are printed (1434 MHz, 64.7 degrees,
  45.0 dB at 1 MHz), but the run gives no figures. Not fixed.
- The bias bench (bias_startup) no longer completes at ss: at 105 C the references still
  drift 0.13 % over the last microsecond, and at 0 C the operating point fails. Each of the
  two changes (the regulator, which loads NB in that bench, and the VREFH regulator's
  stacked amplifier) breaks it alone; the release 0.2 pair passes (1076 ns at ss 0 C).
  With the release 0.2 regulator and bias, the new ldo bench reads 191.8 MHz at ss 105 C
  wire 2 with the ring's own light load (0.23 mA, 622 ohm), below the 200 MHz row, and its
  ss 0 C run fails in the same way as with the new circuits. Not fixed.
- The bias start-up failure at ss had two causes. At 105 C the core crept for about 3 us
  after enable, because the regulator's NB filter (1 Mohm, 0.5 pF) drew its charging current
  out of the 2.4 uA bias diode. The timer released the VX filter short near 1 us, before the
  core had settled, and VREFH then followed the filter's 5.7 us time constant through the
  last microsecond (0.14 % drift). With the filter at 4 Mohm and 0.125 pF (the same corner
  frequency, a quarter of the charging current) the core settles inside the short, and ss
  starts in 1193 ns at 0 C and 992 ns at 105 C. At 0 C the operating point of the disabled
  state did not converge, because the regulators' internal nodes float on leakage when off.
  Hints on the ring regulator's nodes alone did not help. With hints on the VREFH
  regulator's nodes as well the operating point converges, and the start took 2829 ns until
  the filter change.
- The ldo bench at ss 0 C failed in the 0.655 V dropout sweep, which started at a fresh
  operating point at a 0.615 V supply. It now sweeps down from the corner's supply like the
  other two points. The ss 105 C run then lost its first operating point (trouble at the
  bias's enable inverter) because both ring copies sat at 0.4 and 0.5 V in their metastable
  state. The rings now start off and are raised only for their transient.
- With the new reference window the lightest ring load at ss 105 C is 0.16 mA at 850 ohm,
  and the light-load bandwidth fell to 181 MHz. The bleeder went from 850 to 600 ohm (about
  0.15 mA more at code 0), which gives 272 MHz there.
- The model bench at tt failed in the regulator fit ("level never falls 1 % low down to
  0.45 V"). The fit swept the supply 250 mV down from 0.7 V, but at tt the 4 GHz VREG is
  0.44 V and the regulator held it within 1 % down to a 0.45 V supply. The sweep now runs to
  50 mV below the reference where that is lower. At ss the deck is unchanged.
- The model bench at ff then completed its fit but failed in a random-jitter deck
  (noise_n4.sp: the transient's operating point, "timestep too small"). The log showed a
  singular matrix at an inner node of a disabled unit's enable stack at one of the frozen
  bias points (point 17 of 40, N = 4), where gmin and source stepping also failed. The
  ring's noise deck now carries the same 1 Tohm shunt on every node as the regulator's noise
  deck, and the ff model bench completes (random jitter 2.79 ps).

## Supply rows, release 0.3

The three supply rows were open after release 0.2: droop_recovery (93, 77 and 66 cycles at
tt, ss and ff), supply_jitter (27.6, 65.2 and 10.1 ps) and ripple_deviation (not built).
Every model figure below comes from `signoff sim signoff/sadring.toml model --corner C` on
the schematic fits of that state.

**Attempt 1, the ring's reference window.** With the 20 nm ring the top code sits at
0.508 V at ss 105 °C, so the VREFH regulator and the pass device keep 107 mV from VDD
through the droop instead of 24 mV. On release 0.2's regulator the model at tt read a droop
relock of 57 cycles and 9.43 ps of supply-induced jitter. The regulator's own rejection
(44 dB at tt, 37 dB at ss) and the VREF path's (22 to 47 dB) still moved VREF and VREG by
several codes in the droop.

**Attempt 2, matched supply currents in both regulators.** The regulator's VDD paths were
found one device at a time and made to cancel (see "Regulator and VREF path, release 0.3"),
the VREFH amplifier stacked with its pass device at the loads' current density, and the
DAC's decoders put on an RC-filtered supply. On release 0.2's window the ldo bench read only
29.8 dB at 1 MHz at ss 105 °C, because VREFH at 0.60 V left its regulator in dropout, and the
bias bench stopped starting at ss.

**Attempt 3, both together, with the start-up fixed.** On the new window the fits read the
regulator at 51 to 58 dB and the VREF path at 49 to 51 dB at 1 MHz (ss, tt, ff), and 46 to 51
and 50 to 52 dB at 200 MHz. The model reads a droop relock of 0 cycles at every corner (the
flag never drops) and supply-induced jitter of 6.15 ps at tt, 5.73 ps at ss and 6.75 ps at ff
(clean-clone CI at 6c8b40a). Both rows are met. The stretch row (5 ps) is not: without ripple
the loop's own pattern is already 4.0 to 5.2 ps peak-to-peak (sij_clean_pp_ps), set by the
11 ps TDC step and the
code step of about 1500 ppm, against the 2 ps budget line for that pattern.

  (noise_n4.sp: the transient's operating point, "timestep too small"). Not looked into.

## Lock time at ff, release 0.3

- With the fits of the 20 nm ring, regulator and VREF path, the model bench read a lock
  time of 155 cycles at ff (125 at ss, 117 at tt), the slowest runs at N = 4 (up to 155)
  and N = 7 (up to 144). The ring's gain
  per code is about 2040 ppm near code 0 and 1120 ppm near code 255 in every band at ff
  (1975 to 1165 at tt, 1574 to 1034 at ss), so near the bottom of the window it runs 1.6
  times CODE_PPM. That gain alone did not set the lock time, because tt has nearly the same
  gain and locked in 117. The cost came from the band search. At ff the 2.0 GHz of N = 4 lies
  below the lowest frequency of the table's band 1 (2.016 GHz at code 0), and in the worst
  run (start phase 3) the first window's vernier read the 25 % error within 4 % but took half
  of it, as it does for every estimate. That left the DCO in band 0 at code 116, 12 % fast
  and outside the TDC range, so the next window was a full 32-edge count. The count
  overshot to code 26 (4 % slow), and because SYNC leaves FB 300 to 560 ps late, the slow
  DCO drifted away from the TDC range and the vernier waited 22 cycles for the phase to
  come round. BAND took 74 cycles of the lock time. N = 7 at ff has the same start (3.5 GHz
  lies below band 6), and there the first count (6 edges for 8) was followed by a second
  short window that read 8 for 8 and changed nothing.
- The vernier now takes three quarters of its estimate when half of it is over 40 codes
  (about 10 %), so a large first step leaves a smaller error to the next window. Near the
  target it still takes half. Every window after the first is a long one, because a short
  window cannot resolve the residue a short window leaves. With both changes the model bench
  (benches/model.py --only lock,bandwidth on the fits of the new circuits, N = 4 to 8 and 8
  start phases) reads a lock time of 127 cycles at ff (worst N = 7), 125 at ss and 115 at tt,
  a bandwidth of 16.5 to 21.9 MHz and at most 1.11 dB of peaking over the three corners.
  BAND_TABLE is unchanged. The worst case at ss (N = 4, start phase 1) did not move. There
  the DCO starts 2.7 % slow, and the vernier again waits for the phase that SYNC leaves
  late, so BAND still takes 48 cycles.
- Two further changes were tried on the model at ff and ss and not kept, because each
  moved some start phases up as much as it moved others down. A one-cycle ratio jump
  towards REF on a saturated reading in a long window (the wrap that TRACK makes) read 131
  at ff and 122 at ss, and half an edge added to the count that does not end the window
  read 139 at ff and 137 at ss.

The ripple row has two attempts so far. On the 20 nm ring with release 0.2's regulator the
ripple bench read 0.185 % at tt 25 °C wire 1, 0.152 % at ss 105 °C wire 2 and 0.167 % at ff
0 °C wire 1, all at 200 MHz, where VREF carried most of VREG's ripple through the DAC's
decoders. The second attempt is the regulator and VREF path above, whose fits put the
rejection at 200 MHz at 46 to 51 dB (regulator) and 50 to 52 dB (VREF path) against 37 to 42
and 26 to 28 dB before, about 20 dB more on the path that dominated. Its ripple runs were
started at all twelve conditions beside the clean-clone CI, got too little of the machine
to finish, and were stopped, and their 0 °C runs at tt and ss had first failed their
operating point. So the row has no figure on the release 0.3 circuits yet, and it stays open.

## Second circuit fault, release 0.3

The regulator's bleeder drawn as 6 kohm instead of 600 ohm gave 37.6 MHz against the
200 MHz row at ss 105 °C, wire 1, in one run. In the clean-clone CI at 6c8b40a the fault's
ldo bench then failed its operating point at ff, 0 °C, wire 2 ("timestep too small"), so the
row errored instead of missing, and signoff counted the fault as not caught. The entry and
its patch are taken out, and the second circuit fault stays open in signoff/pending.

## Bring-up library, release 1.0

**The cannot-lock case passed a library that overran its bound.** To see whether the bench
catches slips in the library, we ran it on altered copies. One had the lock wait's timeout
test off by one (`>` for `>=`), so at the bound it kept reading STATUS with zero-cycle waits.
The case still passed. Each read takes two reference cycles on the register port, so the logic
reported its calibration failure after a while, and the cycles given to the wait callback
stayed within the bound. The case now also allows at most one STATUS read for every 4 waited
cycles, plus 20. The unit tests hung on the same slip, so `make sw-unit` runs them under a
60 s timeout, which turns a hang into a failure.

**A rebuilt library did not reach the bench.** Verilator's generated makefile links the
harness without a dependency on the library's object file, so after sadring.o was rebuilt
the old binary stayed and the bench ran the old library. The `bringup` target now removes
the binary before Verilator builds it.

## Circuit fault for the bias bench, release 1.0

**A slow start-up read as an error.** VREFL's capacitor drawn as 100 pF where 10 pF was meant
(tests/faults/vrefl_cap_decade.patch) makes VREFL settle through the reference divider with
a time constant of about 1.45 µs at tt instead of 145 ns. The bias bench then found the
references still moving in its last microsecond and printed an error with no figure, so the
row would have errored rather than missed, and signoff does not count that as a catch. A
bias that never leaves the zero-current state was worse off. Its end values near 0 V make
the relative settling tests meaningless, and with VREFH held at 0 V in a stand-in run the
drift test divided by zero while the bench still printed a passing start time. The bench now
gives either case the run's length after enable (5900 ns) as its start time. That is a lower
bound, and it misses the 2000 ns row. A bias counts as started when NB, VREFL and VREFH all
end above 0.1 V, far under their working levels of 0.31 V and up. The figures of the clean
circuit did not move, to the last digit printed, at any of the six conditions, and
tests/test_bias_measure.py runs the bench's measurement on stand-in waveforms. One run on
transistors tried the other case. With the start-up device's gate drawn on the inverted
enable, the core stayed off at tt and 0 °C (NB at 12 mV and both references under 1 mV at
the end), and the bench read 5900 ns where before the
change it had stopped with an error. That slip is not planted.

Both the clean and the patched design were run at every condition of the row
(`signoff sim signoff/sadring.toml bias --corner tt,ss,ff --at temp=0,105 -j 1`, schematic,
wire 1, the patched one on a copy of the project with the patch applied):

| corner | temperature | start, clean | start, fault | drift in the last µs, fault |
|---|---|---|---|---|
| tt | 0 °C | 818.2 ns | 5900 ns | 1.94 % |
| tt | 105 °C | 781.5 ns | 5900 ns | 1.93 % |
| ss | 0 °C | 1192.9 ns | 5900 ns | 3.68 % |
| ss | 105 °C | 992.0 ns | 5900 ns | 3.34 % |
| ff | 0 °C | 620.1 ns | 5900 ns | 0.82 % |
| ff | 105 °C | 596.1 ns | 5900 ns | 0.83 % |

The fault misses the row at all six, with no error, and is the `circuit_block` entry of
the sign-off configuration. Its six runs took 2.2 CPU-minutes together.

## Logic flow, release 1.0

**Setup at the slow corner.** The logic misses setup by far at both corners. In the first
synthesised netlist at the slow library (ideal clocks, no wires, OpenSTA by hand) the worst
path ran 6.67 ns from the TDC input q[5] into the DAC code register acquisition.code[10],
against a 2 ns period with q arriving 1.5 ns after CKL, and the worst path between
registers (code[5] to code[0]) took 4.42 ns. The thermometer popcount of q, the
sign, the products with the scaled gains (Kp, Ki, the FIX rule's reach) and the PI sum all
settle in the cycle that reads the TDC. The same netlist with the cell names moved to the
SLVT library read 2.69 ns between registers and 4.63 ns from q, so no choice of
threshold closes it either. The routed run's figures are in the README (the logic's
layout). The cure is in the RTL: register q and sgn at CKL, and split the PI and the FIX
rule over two cycles. That delays the code by a cycle, so Kp has to be set again in the
behavioural loop with its real timing, as it was for V14. It was not done here, and
flow_setup stays open.

**The stock repair after the clock tree ran for minutes.** With the stock
SKIP_CTS_REPAIR_TIMING = 0, repair_timing at the clock tree ran 390 iterations in the
80 s before it was stopped by hand, moved the worst slack from -4436 to -4381 ps and left
all 354 setup endpoints failing. The earlier run with TNS_END_PERCENT at its default of 100
behaved the same. The flow now skips it, and flow/post_cts.tcl repairs setup for at most 100 iterations on the
worst path, then hold in full with the 20 ps margin, then legalises. TNS_END_PERCENT = 5
keeps the floorplan's setup repair short too.

**Run time.** The logic maps to 15,676 cells (698 flip-flops, 1,440 full adders and 1,488
half adders), several times what the plan assumed for the flow. At 45 % utilisation on two
cores the whole run took 18 min 54 s of wall time and 30.8 CPU-minutes. The detailed
router took 11 min 22 s of it: 2,915 violations after its first pass, then 288, 192, 1
and 0. A looser floorplan (30 %, placement density 0.45) left 2,648 after the first pass,
then 232, 91, 2, 2 and 0, and the bench's run took 22 min 15 s beside another flow run, so
it does not shorten the routing. Dropping the static drop analysis at the end
saves part of the final report's 75 s. The layout fault reruns the whole flow after every
other bench, which would take CI past its 60 minutes, so it runs with --release only. Run
once by hand on a patched copy of 47037e6 (`NUM_CORES=1 signoff sim signoff/sadring.toml
flow`, 31.6 minutes on one core), it missed flow_hold at -0.091 ns and met the other
rows it met before.

**check_placement returns nothing.** The flow's own log line after detailed placement
reads "Placement violations ." in this OpenROAD: check_placement returns an empty string
and stops with DPL-0033 when it finds a violation. The corner sessions therefore run it
with -report_file_name, and reports.py counts the markers in that JSON file when the check
fails.

**Power without a workload.** report_power at the typical library gives 118 to 119 mW for the
routed logic, against 4 mW. It uses OpenSTA's default activities (0.1 a cycle on every
input), and 99 % of it is combinational, because the activity densities grow through the
adders and multipliers of the loop arithmetic. Setting the phase inputs to a locked loop's
activity (q[0] 0.25, q[1] to q[3] 0.05, sgn 0.5, the register port idle) still gave
87 mW on the placed design, so the registers' own default activity carries most of it.
The row needs a simulated workload: the routed netlist in the closed loop around the model,
read with read_vcd. Until then logic_power stays open with the vector-less figure.

**A blank picture.** The first doc/flow_layout.png was white: the last argument of
save_image_with_options is monochrome, not oversampling. flow/layout_png.py uses
save_image on a black background.

## The model's fit, one file a block

**Time-out arguments left behind.** The change that took ngspice's wall-clock limit out of
the benches dropped the limit from the fit's run_deck but left the old 300, 600 and 900 s
arguments at its nine calls, so every fit, and every bench that fits, stopped with a
TypeError before its first deck. The arguments are gone.

**Two decks counted in each other's CPU.** run_ngspice took a deck's CPU from os.times()
before and after the run. The fit runs two decks at a time in threads, so a deck that ended
while the other was waiting was counted in both. The CPU now comes from the child's own
usage (os.wait4).

**A longer time step for the TDC deck.** With a largest step of 4 ps instead of 2 ps the TDC
deck took 161 instead of 284 CPU-seconds at ss, but the 400 ps lead read 37 instead of 38,
which moves the step from 10.34 to 10.71 ps. The time points of the 2 ps run lie 2 ps
apart all through, even on the line's edges, so the step is set by the limit and a longer
limit costs accuracy. The deck keeps 2 ps and runs its cycles at 1 GHz instead, because the
codes of a 400 ps lead have settled 0.5 ns after REF at ss.

**FB not found at the shorter period.** The first runs at 1.2 and 1.0 ns stopped at the
first cycle with "0 FB edges near the REF edge": read_cycles looked for FB within a quarter
of the period, which no longer reaches a 400 ps lead. FB, START and STOP are now looked for
within 0.45 ns of their edges at any period. At 1.0 ns every code and SGN level is the same
as at 2 ns, and the delays are within 0.003 ps.

**Model figures move with any small change of the fit.** With the shortened decks every
fitted value at ss moved by less than its resolution (ring frequencies by 6.5e-5 at most),
yet the model bench at ss read a lock time of 132 cycles against 125, bandwidths of 18.1 to
22.2 MHz against 17.6 to 21.3 and peaking up to 1.21 dB against 1.11. The model is
deterministic: `python3 benches/model.py --params` on the earlier fit.json gives the earlier
figures exactly. Scaling only the earlier fit's ring frequencies by 1 + 6.5e-5 moves them as
far (121 cycles, 17.6 to 21.4 MHz, 1.09 dB, sij_pp_ps 6.07 against 5.73), so these figures
carry a spread of this size from the loop's own search and dither, whatever decks the fit
runs.

**Not reached: 2.5 CPU-minutes a fit.** The fit took 844, 847 and 923 CPU-seconds at ss, tt
and ff before and 569, 563 and 539 after, measured beside other runs (load about 7 on 8
cores). The TDC deck (about 170 s) and the ring's 40 runs (about 190 s) are most of it. Each
keeps its 2 and 3 ps steps, which the kit's cells and the ring's frequency error need, and
the grid's five VREG points, because a parabola through three of them misses the other two
by 0.12 % at ss and 0.22 % at tt.

## Closed-loop decks on the kit's schematic cells, release 1.0

The loop and step decks now take the REF driver (INVx2), the logic's buffers (INVx1 and
INVx2) and the divider's SYNC flip-flop (DFFHQNx1) from the kit's schematic netlists, with
0.15 fF times {wire} on each internal net of a cell, in place of the extracted views. The fit
still takes the extracted views that signoff hands the bench. At tt the loop bench read
(`signoff sim signoff/sadring.toml loop --corner tt -j 1` at dafe20c, schematic) settled at
44 cycles, static phase error -0.32 ps, worst error of the last 20 cycles 1.83 ps and
1.218 mW, against 44, -0.36 ps, 1.8 ps and 1.22 mW with the extracted cells in the
clean-clone CI at 6ebdc08. It took 38,116 steps for 54 cycles, 706 a cycle as before, so
the cells do not change the step count. The 2.5 ns start deck, run once with each set of
cells on the same machine at the same time, took 876 points in 66.6 CPU-seconds with the
schematic cells and 877 in 76.4 with the extracted ones.

**The 3 ps step at ff still stalls, in the divider.** With the schematic cells the ff start
run (2.5 ns, REF held) ran through at 3 ps, where it stalled at 1.916 ns before. The main
run then stopped at 5.14 ns with "timestep too small", after singular-matrix warnings at
the thermal node of Npb1 in the divider's own front stage (xdiv.xextra_front, a
sadring_div_front_aoi32, whose three parallel B devices share p1 and p2). So the kit cells
were not the only cause, and ff stays at a 2 ps step. 4 ps was not tried at any corner,
since 3 ps did not hold at ff. We have not found the fix for the divider's stage yet.

**CPU-seconds on a busy host.** These runs shared the machine with other benches (load 5 to
7 on 8 cores), and a step cost 75 ms at tt against 33 ms in the clean-clone CI, so the tt
loop bench took 2,927 CPU-seconds for 54 cycles. The step counts above are the figures to
compare with CI, and the deck's CPU time follows from CI's cost a step.

**A loop run at ss was stopped.** It ran beside the tt run and had used 30 CPU-minutes
without finishing, so it was stopped to free a core. The ss and ff loop lengths (50 and 53
cycles) therefore rest on the clean-clone CI's settle counts (40 and 43) with ten cycles to
spare, not on runs with the schematic cells.

**model_match as the largest difference.** The step bench now starts the model from the
deck's own first phase error and runs the same three cycles before the step, and the
figure is the largest difference over the 40 cycles from the step, as a share of the step.
Each figure below is the step bench at dafe20c with 04a1120's steps (`signoff sim
signoff/sadring.toml step --corner C -j 1`, schematic, shared fits).

| corner | largest step | model_err_pct | worst cycle after the step | first error after the step, transistors / model |
|---|---|---|---|---|
| tt | 3 ps | 4.21 % | 37 | 112.7 / 108.7 ps |
| ss | 3 ps | 11.34 % | 27 | 106.4 / 105.3 ps |
| ff | 2 ps | 11.80 % | 32 | 111.0 / 111.6 ps |

At ss the two agree within 2.6 ps over the first 9 cycles of the decay, and then the
transistors run on past zero to about -13 ps and stay there while the model comes back to
-2 to -3 ps. Most of the 11.3 ps is that offset of the tail.

In the clean-clone CI at 777e85f each bench fitted the blocks itself, and the step bench
read the following (`signoff run`, schematic):

| corner | largest step | model_err_pct | worst cycle after the step | first error after the step, transistors / model |
|---|---|---|---|---|
| tt | 3 ps | 3.94 % | 0 | 112.68 / 108.74 ps |
| ss | 3 ps | 11.93 % | 26 | 106.42 / 105.72 ps |
| ff | 2 ps | 10.87 % | 37 | 110.98 / 111.77 ps |

In the clean-clone CI at ae7b2ea, after the model's blocks were made to read VDD, VREF and
VREG from the previous analog tick, the step bench read 3.91, 10.10 and 11.32 % at tt, ss
and ff.

Every figure is within the row's 20 %. At tt the worst difference is now the first cycle
after the step (3.9 ps). From the same first error of 9.41 ps the two had reached the step
4.8 ps apart, 15.28 ps on transistors and 10.52 ps in the model. At ss and ff the worst
difference still lies in the tail.

## Block-bench and mc run time, release 1.0

**The tdc and div benches offered no cut.** Each run is bound by its largest step (2 ps over
the tdc bench's 36.6 ns, 3 ps or a fortieth of the input period over the divider's five
runs), and almost all of the simulated time is set by the stimulus: the tdc bench's 18
reference cycles at 500 MHz, which its power figures average over, and the divider's plan of
ratios after the restart. Their stop times leave only a cycle or two after the last edge
read. The ring deck, profiled at ss, 105 °C and wire 2 with `rusage`, took 20 870 points for
its 62.3 ns, which is 3 ps a point throughout, at 3.2 Newton iterations a point, and device
evaluation took 89 % of its CPU time. So only a shorter simulated time saves anything.

**The regulator bench's operating points cost half its run, and we left them.** At ff,
0 °C and wire 1 (a copy of the bench's deck with `rusage` after each analysis) the
transient took 93 s, each of the six operating points (two for the reference levels and
one inside each AC sweep) about 16 to 19 s, and the three dropout sweeps 74 s, of 253 s.
Every operating point first runs direct Newton for its full 500 iterations (itl1), fails,
and then converges by dynamic gmin stepping, 2113 iterations in all at code 0. The AC
sweep for supply rejection repeats the operating point of the sweep before it, but ngspice
solves a fresh one for every analysis even without a reset (tried: 2113 iterations again).
With `.option noopiter` the point took 1378 iterations and moved by up to 1e-8 V. With
itl1=100 it took 1713 and gave the same solution to every printed digit, which would save
about 20 s a run. We did not adopt it, because it was tried at one condition only and a
lower limit also bounds each gmin step at the harder conditions.

**Shorter ring windows and band settling moved two figures.** The bench's windows hold five
cycles at 1.3 GHz (code 0) and 1.6 GHz (code 255) in band 0, where the slowest condition
reads 1.414 and 2.0 GHz, and a trace of CKOUT at ss, 105 °C and wire 2 showed every band
step within 0.003 % after 0.5 ns where the bench waits 0.75 ns. With the windows set for
1.34 and 1.9 GHz and the band steps given 0.5 ns, the run was 55.3 ns long instead of 62.3.
At ss, 105 °C and wire 2 every frequency stayed within 0.01 %, but at ff, 0 °C and wire 1
f_high read 5.8771 GHz against 5.8756 (0.026 %, over the 0.02 % that a reading scatters)
and kdco_mhz_per_code 7.567 against 7.349, because codes 120 and 136 are read while VREG
still settles and the earlier schedule changed the state they start from. The bench keeps
its schedule. Its CPU time did not show the 11 % either, since the load of the machine
changed by more than that between the runs (393 s against 372 s at ss, 440 s against
444 s at ff).

**mc at 1 GHz ran past its own time limit on a loaded machine.** With seven other runs
sharing the 8 cores, the bench at REF = 1 GHz took about 2.0 minutes a seed and was
stopped by signoff's 40-minute limit after 19 seeds. REF now runs at 1.54 GHz (0.65 ns),
with FB still high for 450 ps. Under the same load that bench also reached its limit, after
25 seeds at 1.5 minutes a seed, so seeds 30 down to 25 were run on their own with the same
deck (`python3` on benches/mc.py with SEEDS set to them, in signoff's environment of that
run, schematic, a0dfe4b), and seed 25, run both ways, read +4.61 ps in both. Over all 30 seeds the crossings give a mean of
+0.909 ps, a sigma of 1.794 ps and 6.290 ps at 3 sigma, the 6.29 ps of the clean-clone CI at
6ebdc08. In seeds 1 to 19, which both periods ran, every lead read within 0.001 ps and every
sign the same.

## Ripple bench in the sign-off, release 1.0

**The first probe ran both rings at their top.** The bench's first probe read 5.22 GHz in
both bands and cost 36 ms a point. The kit's schematic inverter orders its ports A, VDD,
VSS, Y, where the extracted view the old deck used has VSS, VDD, A, Y, so every band bit
came out high. The drivers now follow the schematic order, and a test checks the band and
code bits.

**The ring's frequency depends on the step.** Without ripple at tt the highest band ran at
4.4593 GHz with a 4 ps step and at 4.4631 GHz with 2 ps, 8.6e-4 apart. A fold of the step's
pattern moves by m (1 / h f) times the relative change of f times f, 250 MHz for the
fundamental in the highest band, so a probe at one step can't place the folds for a step
far from it. The step is therefore chosen between 3.95 and 4.00 ps, where the probe at 4 ps
came within 4e-5 of the run's own frequencies at tt.

**A run costs three times its plan.** At tt, 105 °C, wire 2 the bench took 1057 CPU-seconds
(`signoff sim signoff/sadring.toml ripple --corner tt --at temp=105 --at wire=2 -j 1`,
schematic): 1002 s of ngspice analysis for 32 860 points of the main run (30 ms a point)
and 62 s for the probe, of which the operating point takes about 30 s in each run. The plan
assumed about 12 ms a point, the figure of release 0.2's ring and DAC on a quieter machine,
while this run shared the machine's eight cores with other runs. The main run is 131 ns at
3.99 ps and can't be shorter with a tone near 10 MHz. The DAC, whose code never changes,
took about 73 % of every point in the earlier test.

**The control stopped at the 30-minute limit.** The first control (tt, 0 °C, wire 1, the
window run a second time without ripple right after the start) ran beside the ripple run
in one command, which then passed signoff's default 30 minutes and was stopped, with the
control at 69 of its 111 ns. The bench now has `minutes`, and the control repeats the
ripple run's own timing, so that it reads the window after the same start. With it the tt,
0 °C, wire 1 run took 2349 CPU-seconds.

**Products of the ripple between the tones.** In the tt, 0 °C, wire 1 run, a fit of the
lowest band's periods at every multiple of 200/21 MHz, odd and even, read 0.0064 % at
19 MHz and 0.0028 % at 38 MHz, where no tone lies (0.0008 % and less at tt, 105 °C,
wire 2). The same run without ripple read 0.0005 % at most at every tone, so these are
second-order products of the ripple, not the rings' settling, and they fall on the even
multiples, where the odd-multiple set puts them. With the even multiples added to the fit,
the lowest tone read 0.0201 % in place of 0.0103 %, because a linear drift and one period
of the lowest tone are not far apart, while the 200 MHz figure moved by less than 0.0002 %.
The bench keeps the fit of the odd multiples only.

**The control's tones took the ripple run's names.** At tt, 0 °C, wire 1 the bench printed
low_200p0_pct = 0.0001 %, the control's reading, because the control's figures were merged
under the same names. dev_max_pct was not affected. The control's tones now carry a
control_ prefix, and a test checks it.

**ff at 0 °C and wire 1 stalled near 4 ps.** The first run of that condition (`make ripple`
at 777e85f, step 3.9774 ps) stopped at 41.7 ns with "timestep too small" at H0, the output
of a kit inverter that holds a band bit of the highest band high on the rippled supply.
Copies of that deck, run to 50 ns, showed where the stall goes. With the static bits tied
straight to VDD and ground in place of the inverters, it stopped at 5.1 ns at the DAC's
node xdac.vq. With Gear integration in place of the trapezoidal rule, it stopped at the
first points, at node L0. At half the step (1.9887 ps) it ran through to 50 ns. The bench
now takes its candidate steps at ff from 2.00 down to 1.975 ps, as the closed-loop decks
run ff at 2 ps, and tt and ss keep 4.00 down to 3.95 ps. The fold rule picked 1.9887 ps for
the same probe frequencies, with the same 3.8 bins of clearance as at 3.9774 ps. The bench's
own run at 728af80, whose probe ran at 2 ps, chose 1.9918 ps and ran to its end, with its
control.

## Lock status and modes, release 1.0

**The lock flag stayed down after a gross reading.** With GROSS_PS at 0 and 2 ps of jitter in
lock, a reading beyond the gross threshold but inside the lock window dropped the flag, and
it did not rise again in 4,000 cycles. The lock detector's run count saturates at 31, and
its 5-bit compare with the run length wrapped from 31 to 0. The compare is six bits wide
now, and the logic bench's case gross_drop_returns_minus15ps checks the flag's return. At
the reset values this needs a TDC step over 15 ps, so the closed-loop decks never met it.

## Logic power from a workload, release 1.0

**Verilator's VCD scope filter garbled the file.** With a scope given to `$dumpvars`,
Verilator 5.046 still wrote the values of the signals it left out, glued to the next line,
and one declared net never got a value. The routed netlist is now a Verilator model of its
own, dumped whole, and flow/vcd_window.py refuses a value for an undeclared id.

**A second VCD of the same model held only its first dump.** The run now writes one VCD,
and flow/vcd_window.py cuts the locked window out of it.

**The netlist inside the timed loop was too slow.** Evaluated at every 20 ps step of the
model, it took 448,000 evaluations and 75 s of Verilator's trigger checks. As a separate
untimed model, called only when one of its inputs changes, it takes 20,110 evaluations and
5 s. It is built without optimization (55 s), since an optimized build had not finished
after 12 minutes.

**Outputs driven at once left the RTL's trajectory.** The first stand-in for the logic
drove its outputs in the same step, so the model saw a new DAC code a step early, and the
loop left the RTL's trajectory at cycle 1188. Under it the kit's flip-flop model also let a
synchronizer's second stage take the first stage's new value on the same edge. The outputs
are now driven nonblocking, and flow/sadring_dff.v models the flip-flop (checked against the
kit's model under Icarus over 400 steps). With nonblocking outputs the kit's model gave the
same outputs too, but we did not find why it captured on the same edge before, so the
flow keeps its own.

**OpenSTA takes a clock pin's activity from its clock.** report_power costed FB's tree at
its 570 ps constraint, not the 2 ns it runs at in lock. The power session removes the FB
clock first, which moved the figure from 1.45 to 1.41 mW.

**The model's blocks raced on the analog tick.** Two builds of the same loop that differed
only in the testbench's printing gave different DAC codes from cycle 1188. The DAC wrote
VREF and the loop wrote VDD with blocking assignments on the tick on which the regulator
read them, so the order of the blocks decided what it read. VDD, VREF and VREG now change
by nonblocking assignment, and every block reads the previous tick's values.

## Pipelined datapath, release 1.0

Two earlier sessions built a pipelined datapath that did not land, so their code is not
in this repository; their figures, as they recorded them:

- The first: 17,159 cells after synthesis. The routed flow (67.6 CPU-minutes) missed setup
  at the slow library by 0.119 ns with 44 endpoints in violation, 32 of them the register
  port's read path from PADDR to PRDATA, and met the fast one (+0.145 ns). Its logic bench
  passed with KP 42, KI 32, KQ0 21 and TRACK at 0.2 of deadbeat, at bandwidths of 18.2 to
  19.5 MHz, peaking under 0.32 dB and a worst lock time of 139 cycles. The model bench, the
  decks and the other corners were not run. On the way TRACK limit-cycled at 0.3 of
  deadbeat (N = 6, 2.10 GHz), the doublet's gain read 0.79 of the true one because its area
  reached the multiplier a cycle late, the kit's full-adder mapping rebuilt the prefix
  adders as ripple chains (−1,147 ps against −186 ps in synthesis alone), and the band
  decision took 4.1 ns in one cycle.
- The second, with PRDATA in a flip-flop: 5 endpoints in violation after the flow's last
  timing repair and a worst slack of −5.51 ps in the flow's own finish report, before the
  project's corner sessions ran. Its cell count was not recorded.

The datapath on main takes their design again: Q and SGN in flip-flops at CKL, an edge
detect and an encoder, the gains after calibration as three signed powers of two from one
sequential multiplier, the FIX reach as running sums, and the TRACK filter, the FIX reach
and the PI in modules of their own. What went wrong on the way:

**A signed sum turned unsigned.** The PI's sum added the unsigned stored code to the
signed integral. SystemVerilog then evaluates the whole sum unsigned, so the integral's
arithmetic shift became a logical one, and a negative integral sent the code to the top
of its range at the second update in LOCK (code 255.15 in the logic bench's FIX entry
cases, where the phase ran off by a DCO period). Every operand of the sum is signed now.

**The ratio jump showed a reading later.** With the reading registered, the first reading
after a one-cycle ratio jump still showed the drift, and the period measured from it was
wrong. The jump's age now counts three readings: a plain update, the drift, the jump.

**FIX's reach assumed one update of latency.** The reach g k (k + 3) / 2 holds for one
update between a reading and the code it moves. With two (the registered reading and the
code register) FIX overshot: at LOCK entry in the bench case with LOCK_RUN 1 and 3 ps of
jitter the phase went from 14.6 to 24.5 ps, and the flag fell once. The reach is now
g k (k + 5) / 2, still kept as running sums.

**The gains arrived after LOCK began.** At one multiplier bit a cycle the five calibration
products took about 80 cycles after the division, so LOCK started on gains from the
nominal scale, 22 % high in that case. The multiplier takes four bits a cycle now, 7 cycles
a product with its rounding, and a change of the Q = 0 weight alone reruns only its own
product.

**A second band search kept the first one's gain.** In the spread case at N = 8, ring gain
0.65 and TDC step 1.35, TRACK timed out in band 7 at code 39, where the doublet had read
0.196 steps a code; the loop then locked in band 6 at code 145, where the ring gives 0.149,
and the loop gain came out 0.76 of its set value. A new band search now clears the
measured gain, so the doublet runs again where the search ends.

**The bench read the flag a cycle early.** The flag falls at the third CKL edge after a REF
step now, the edge that acts on the registered reading, and the bench's gross-step and
UNLOCK cases read it there. With PRDATA registered STATUS shows a CTRL write one cycle
later, so sadring_stop waits a reference cycle before it reads STATUS.

**The shift-and-add product was a wide barrel shifter.** Shifting the sign-extended reading
over 36 bits took 1,813 cells a product; shifting its 9-bit magnitude and adding the signs
as carries takes 1,276. It is still the largest arithmetic in the logic (three of them).

**With GUARD 0 FIX ran to its limit.** FIX may not step a code from the store with GUARD 0,
so it waited its 48 updates and the bench's GUARD 0 case locked in 157 cycles. With GUARD 0
LOCK now follows at once (lock in 107 cycles in the same case, `make rtl-test` at d59ddef).

## Timing of the loop update, release 1.0

The figures below are the worst setup slack at CKL in the slow library with the 5 % derate.
Those called synthesis come from OpenSTA on the stock flow's synthesized netlist with the
committed SDC and ideal wires; the flow's own figures come from flow/run.sh.

**The kit's adder map made every sum a ripple chain.** The ASAP7 platform maps each adder
to a chain of full-adder cells. On the datapath as it landed (6d26a84) synthesis read
−2,282 ps with it and −718 ps without it, where synthesis keeps its parallel-prefix adders
and carry-save trees. flow/config.mk turns the map off.

**Operands were added after the product.** The PI added the stored code, the residue and
the integral to the Kp product after the product's own sum, and the integral's step after
Ki's. Folding them into one sum each left −209 ps in synthesis (c6c1225). A flow run of that
commit read −348 ps after placement and −303 ps after the bounded repair after the clock
tree, so routing costs about 100 to 150 ps against synthesis here. The run was stopped
there.

**A variable shift stood between the reading and the sum.** Each of the gain's three terms
shifted the reading's magnitude by its exponent, five mux levels after the encoder. The
gain is now held as its value, and each bit of the magnitude picks a copy of it at a fixed
shift, so only an AND lies on the reading's path (rtl/sadring_row_product.sv). The zero
bin and the integral's 6-step cut-off are read from the line's taps 0 and 5 rather than
from the encoder, and FIX takes the reading's size and sign from the decode rather than
negating the signed reading twice.

**The rounding's residue went through a negation.** The greedy rounding took the residue's
magnitude, found its leading one and added the power back, all in one cycle, and the gain's
value summed from the three terms read −75 ps in synthesis. The residue is now kept as
size and sign, rounding down clears its top bit and rounding up takes the size's two's
complement below the power, and the value is summed term by term as the terms are found.

**TRACK formed the difference before the gain.** The filter took x2 less the previous
reading and the jump's period, its magnitude, and a variable shift of it, before the sum.
With the hierarchy kept this path read −879 ps. A first try kept the previous reading's
product in a register: after a gain change that product still held the old gain for one
update, and five cases of the logic bench failed (lock_drop_ratio_write never locked
again within 400 cycles). TRACK now puts the previous reading's rows into the sum straight
from its two's complement bits, and the logic bench gives exactly its earlier figures (73
cases, 2 listed misses, worst lock time 139 cycles). The two forms differ only where the
old 9-bit difference wrapped: 200,000 random inputs to both filters in Icarus found no
other difference.

With these changes synthesis reads +181 ps (3ae7445, 21,394 cells after synthesis). The
flow of 3ae7445 then met setup by 13 ps at the slow library. Its hook after the clock tree
still gave setup the bounded repair of the time when the loop missed by nanoseconds, and
stopped at −4.6 ps there. With the hook repairing toward 100 ps over every endpoint, the
flow of the same RTL read +69 ps (flow/run.sh), and the clean-clone CI at 7ae8e6c read the
same.

## Loop gains for the registered reading, release 1.0

The logic bench's 40 ps modulation read 18.3 to 19.6 MHz and peaking under 0.3 dB with KP
42, KI 32 and KQ0 21 (`make rtl-test` at 98ea466). The model bench measures at 0.3 and 0.8
TDC steps, where nearly every reading is in the zero bin and the loop is a bang-bang loop
through the Q = 0 gain and its boost, with the Q = 0 weight held 300 cycles after lock. There
the extra update of latency spread the bandwidth by amplitude and corner. Each line below is
one model-bench run a corner (`signoff sim signoff/sadring.toml model --corner C` on the
work tree, schematic fits), lowest and highest bandwidth over N = 4..8 and both amplitudes,
and the worst peaking:

| KP | KQ0 | boost (eighths) | tt | ss | ff |
|---|---|---|---|---|---|
| 42 | 21 | 14 | 15.6 to 17.6 MHz, 1.41 dB | 15.0 to 26.1 MHz, 1.56 dB | 15.8 to 17.4 MHz, 1.11 dB |
| 46 | 19 | 14 | 14.6 to 16.5 MHz, 1.43 dB | not run | 14.8 to 15.4 MHz, 1.64 dB |
| 42 | 21 | 20 | 16.2 to 21.6 MHz, 1.29 dB | 17.3 to 28.4 MHz, 1.56 dB | 15.4 to 22.3 MHz, 1.11 dB |
| 42 | 21 | 26 | 24.4 to 26.0 MHz, 1.29 dB | 22.1 to 32.5 MHz, 1.56 dB | 23.8 to 26.0 MHz, 1.11 dB |
| 42 | 20 | 17 | 16.4 to 18.3 MHz, 1.47 dB | 16.1 to 25.8 MHz, 1.53 dB | 14.9 to 17.9 MHz, 1.38 dB |
| 42 | 21 | 16 | 16.4 to 18.5 MHz, 1.37 dB | 16.1 to 27.1 MHz, 1.56 dB | 15.4 to 18.1 MHz, 1.20 dB |

The first line is the logic as it landed (98ea466; the same figures at the commit before
it). At ss the 0.3-step bandwidth runs 21.6 to 26.1 MHz where tt reads 16 to 18, while the
0.8-step bandwidth sits near 15 to 16.5 MHz at every corner, so the spread at ss (1.74) is
wider than the row's window (1.67) and no common scale of the gains fits; the boost lifts
both amplitudes. The Q = 0 weight that should even out the bang-bang gain is held before its
servo has finished a window of 1024 pairs, which is the state the design review of release
1.0 (V23) asks to replace by the one the product runs in. bandwidth and peaking stay in
signoff/pending with these figures.

## Lock time over the ring's start phase, release 1.0

The model bench sampled eight start phases of the ring, 250 ps apart. Swept in 5 ps steps
over a whole reference period (400 phases at each of N = 4..8), the logic of 33e1061 read
149 cycles at tt, 174 at ss (N = 4, 23 phases over 150) and 246 at ff (N = 7), against 150.
At the slow phases the band search ran a whole long window of 32 edges because SYNC left FB
beyond the TDC's range and drifting away from it, TRACK lost its frequency hold and started
it again, and at ff N = 7 TRACK wrapped every fourth cycle without a single update until its
limit of 120 updates sent it back to a second band search.

Each line below is the worst lock time over the 400 phases and N = 4..8 at each corner, from
the model bench's lock sweep run outside the bench on the fits that `signoff sim` made of
33e1061, with the logic of the work tree. Each line keeps the changes of the lines above it
unless it says it was dropped.

| change | tt | ss | ff |
|---|---|---|---|
| 33e1061 | 149 | 174 | 246 |
| a hold under way wraps two half steps later | 148 | 168 | 246 |
| a wrap also takes TRACK's update from the pair before it | 148 | 168 | 155 |
| long windows jump FB toward REF on every saturated reading (dropped) | 169 | 421 | 158 |
| every window's SYNC shortens FB's first period by a DCO period | 151 | 156 | 241 |
| only where the last estimate read FB slow, in place of every window | 154 | 156 | 146 |
| the hold wraps four half steps later, and a short window waits one reading for a vernier pair (the wait later dropped, as it moved no figure) | 154 | 149 | 146 |
| a long window restarts after one jump on its first saturated reading (dropped) | 164 | 155 | 258 |
| TRACK's gain halved after 8 and quartered after 16 still readings (dropped) | 155 | 150 | 146 |
| the wrap limit at 5/8 of the nominal period once the gains are measured | 154 | 147 | 146 |
| the frequency hold counts the readings within one step as a sliding run | 140 | 142 | 137 |

The sliding run made the largest difference. The hold started from its first reading, so a
phase that settled one bin on after the gain doublet broke the hold after up to 18 updates,
and TRACK's difference filter corrects a drift in steps of about 1.8 ps an update, four
times what a 20-update hold allows, so a hold that broke was often followed by another. A
count of the readings within the step below and the step above the latest reading keeps a
run through such a move and still declares frequency lock only after 20 updates within one
step. At tt, ss and ff it never broke more than once after the doublet.

Two benches then failed. The logic bench's TRACK entry at N = 4, 8 % slow with a late SYNC,
read 116 cycles against its 110, because the update at every wrap moved the frequency
between the readings that measure the period, the measurement failed, and the doublet ran
at 500 ps of phase and saturated. A wrap now takes the update only when the period is
measured or the jump before it could not measure it, and the 5/8 limit applies from the
first quiet updates on, so the case reads 98. The bring-up bench's start at N = 4 with the
ring 8 % fast and 1.3 times the nominal gain read 163 cycles against 150. A vernier's
three-quarter move overshot at that gain and turned FB fast, and the short SYNC then put
FB's first edge before REF, so the PFD paired it with the earlier REF edge and read it about
1,800 ps late, saturated, for about 15 cycles. SYNC is now short only after a vernier that
read FB slow and moved half its estimate, or after a count that read no difference, and the
case reads 140. With these the sweep reads 140, 139 and 137 cycles.

Also tried and dropped: no short SYNC at all (142, 150 and 155, ff N = 7 back at a band
search of 75 cycles), long windows of 24 edges in place of 32 (ff 164), and the jump on a
long window's first saturated reading without the short SYNC (145, 150 and 252).

The model bench on the logic as committed with these changes (`signoff sim
signoff/sadring.toml model --corner C`, schematic fits) reads a lock time of 128, 124 and 115
cycles over the eight fixed start phases and 140, 139 and 137 over all 400 at tt, ss and ff.
The gain doublet now runs after a different history of wraps, and the gains it measured at
tt came out 1 to 4 % higher in the cold starts checked, so the 0.8-step bandwidth fell by
about 0.4 MHz: its lowest value is 15.2 MHz at tt and ff (15.6 and 15.8 before) and 14.6 MHz
at ss, where the bandwidth row was already missed at 0.3 steps. The peaking reads 1.30, 1.34
and 1.37 dB, so at ss it is now met (1.56 dB before) and at ff it rose from 1.11 dB.

The unit test that starts the model from its settled state at tt, N = 8 and 15 ps then read
15.0, 17.3 and 17.7 ps before the step, against at most 17. The logic's preset start code
took the integral's sixteenths with the fraction truncated, so a PI resting near 128 codes
started at 127 and 15/16, and the sigma-delta, which starts with no residue, put out code
127 for the first cycle. Ending the settling run at 592 to 610 cycles in place of 600 gave
the flat start at about half of them, with the logic of 33e1061 as with this one, so the
test had passed on where the run ended. The preset now adds the integral to the nearest
sixteenth (held_code in benches/closed_loop.py as well), and the start reads 15.0 three
times.

## The divider's restart in the model, release 1.0

The model's divider restarted its count at the first CK edge after the REF edge that
samples SYNC, with FB low, so its first FB edge came a reference period after the chip's.
sadring_div holds FB low from SYNC until that REF edge and raises it on the first CK edge
after it (a release of 40 to 81 ps after REF at ff to ss, from the fit's transistor
restarts). The chip's first edge after SYNC therefore follows REF by the release, the
divider's delay and up to a CK period. Where an FB edge from before SYNC is still waiting in
the PFD, REF pairs with that one, and the PFD pairs the new edge with the next REF edge. The
reading then says FB is a period early, beyond the TDC's range, and stays so for as long as
the frequency holds. The lock time over 400 start phases rose from 140, 139 and 137 cycles
to 163, 189 and 251 at tt, ss and ff, on the logic of 0102ae7 with the model's divider
restarting as the transistors do (dev sweeps of the model's lock run outside the bench, on
the fits that `signoff sim` made of this tree, with a release of 45 ps at every corner).
The band search ran whole 32-edge windows of saturated readings, TRACK walked FB round the
period one long count at a time, and at ff N = 7 TRACK reached its limit and a second band
search followed.

The model divider now parks and releases as sadring_div does, and the model bench checks
it: the fit drives the transistor divider through 12 restarts with REF 135 to 25 ps ahead of
a CK edge, and the model divider alone takes the same edges. Every restart's first two FB
edges land on the same CK edge and within 1 ps of the transistors' at tt, ss and ff.

Each line below is the worst lock time over 400 start phases and N = 4..8 at tt, ss and ff,
from the same dev sweeps, with the release at 45 ps for the first lines and at the fitted
59.7, 81.0 and 39.1 ps from the line that says so. Each line keeps the changes of the lines
above it unless it says it was dropped.

| change | tt | ss | ff |
|---|---|---|---|
| logic of 0102ae7 | 163 | 189 | 251 |
| a first reading after SYNC beyond the range with FB early takes a short count (P − 1), in the band search and in TRACK | 175 | 171 | 171 |
| the check waits until the short count shows | 159 | 171 | 263 |
| TRACK steps the code by 8 codes against two wraps the same way with no update between them | 159 | 171 | 163 |
| short counts in the band search only after its first window, and no SYNC after one | 168 | 168 | 150 |
| short counts through the window until its first usable reading (dropped) | 169 | 209 | 168 |
| short counts only where the last estimate read FB slow | 161 | 158 | 162 |
| TRACK allows three short counts, and the SYNC into TRACK makes FB's first count short (the second moved no run of the sweep) | 158 | 161 | 159 |
| the fitted release at each corner | 158 | 156 | 159 |
| band-search short counts after a count as well | 158 | 156 | 151 |
| three short counts in the band search (dropped) | 171 | 156 | 161 |
| a short count only while DN is still high when REF falls | 149 | 156 | 156 |
| the doublet's baseline from two readings at each end (later dropped) | 153 | 156 | 157 |
| the baseline's far end from two readings, and a doublet that ran out of range retries at half the step | 153 | 156 | 157 |
| no short counts in the band search | 146 | 156 | 158 |

In the band search the short count was the wrong move whenever the estimate before it had
overshot and left FB slow: FB then drifts toward the next REF edge by itself, the reading
comes into range from the early side, and each short count pushed it back. A slow FB after a
count can't be told from a fast one while the readings are saturated, so the band search
keeps no short count. With it, ff read 153 cycles at N = 6 and 750 ps, one of the eight
fixed start phases. TRACK keeps it, because its first reading after SYNC follows a
band search that ended within 4 %, where DN still high at REF's fall means the waiting edge
and not a drift.

The code step against repeated wraps keeps ss N = 8 at 1,950 ps out of a second band search
(242 cycles without it). It costs the logic bench's TRACK entry 8 % slow at N = 4 seven
cycles over its 110, because the step lands on the entry's own updates; that case is now a
listed miss of the bench. A step of 4 codes read 133 cycles there, and a step only after
three wraps 123.

The doublet's baseline took the reading before the doublet and the one after it. The gain
it reads scatters with the reference jitter, which moved the 0.8-step bandwidth at ss by
about 0.35 MHz from one seed set to the next, and the peaking at ss N = 5 read 1.504 dB at
the bench's seeds against 1.5. Two readings at each end cut the scatter over four seed sets
at ss N = 8 from 1.35 to 0.26 MHz, but the reading before the last TRACK update had taken
effect pulled the logic bench's gain at N = 8 with ring gain 0.65 to 1.125 of nominal (1.061
with one reading, against at most 1.10). The far end alone now averages two readings. A
doublet that saturates retries at half the step, because at N = 4 with a TDC step of 0.65
nominal and ring gain 1.35 the 8-code doublet aborted at every try from a phase of about
150 ps, TRACK ran out its 120 updates and the loop did not lock in 400 cycles.

With these changes the sweep reads 146, 156 and 158 cycles over 400 start phases (0, 3 and
7 phases over 150, all at N = 4 and 5) and 141, 142 and 146 over the eight fixed phases.
lock_time_phases stays open in signoff/pending with these figures.

The clean-clone CI of this logic (f3b8b9d) missed the setup row at the slow library by
0.068 ns on 12 endpoints, all on the path from period_steps through TRACK's difference
filter and its wrap and code-step selection into the DAC code. A flow run by hand on the
version with the doublet's baseline at both ends read +0.003 ns on the same path, and the
CI at 743a2e0 +0.020 ns, so the path sits at zero slack, and the code step adds an input
to the code's selection. The section below gives the mend.

## Setup of TRACK's filter after the divider's restart, release 1.0

The code step on repeated wraps lengthened TRACK's path into the DAC code, and the clean-clone
CIs at f3b8b9d and af310a1 read -0.068 ns at the slow library on 12 endpoints, all bits of
the code register. In a run of flow/run.sh on the logic of 912f44a, stopped during detailed
routing, the report after global routing read -0.151 ns on the same path. It started at
period_steps, and the 10-bit sum and select that formed the previous reading less or plus
the period after a ratio jump took about 0.6 ns before the rows' carry-save sum, the prefix
adder, the clamp and the state's select.

**The period's rows in the sum.** The previous reading's rows now come straight from
x2_previous, and the period's rows of the TRACK gain join the same sum through a row product
of their own, enabled at the jump's age of one and negative for a jump up. The sum stays the
same 36-bit value, because the old 10-bit operand never wrapped (-383 to 382): 20,000,000
random inputs to the old and new filters under Verilator never gave a different sum, code,
delta2 or measured gain, and `make rtl-test` printed every figure as before. flow/run.sh on
this change alone read +0.033 ns at the slow library, with jump_up as the worst start: its
loads in the state machine, the divider's P and period_sense put five buffers (285 ps)
between it and the period rows' sign.

**The sign from a register of its own.** jump_up_rows takes jump_up's value where the jump's
age goes from two to one, and jump_up does not change again before the age reaches zero, so
the two agree wherever the filter's result is used. A copy of the logic bench that compared
them in every update of RUNNING at the jump's age of one found no difference in 315 updates,
and the bench printed every figure as before. flow/run.sh on two cores (0f0d638) then read
+0.037 ns at the slow library and +0.403 ns at the fast one, hold +0.023 ns and no
violations. The twelve code bits are still the only endpoints within 100 ps, the worst
starting at jump_up_rows, and the logic has 22,885 cells after synthesis against 21,449
on 912f44a. On the filter change alone, flow/run.sh on four cores and on two read the same
slack to the picosecond, so the cores it was given did not move the result. The flow bench
in the clean-clone CI at 2c08371 read the same figures as the run at 0f0d638.

## Bandwidth at ss after the divider's restart, release 1.0

The 0.8-step bandwidth at ss read 14.62 MHz at N = 8 on the logic of 0102ae7 with the old
model, and 14.44 MHz on the lock-time changes above with the new one, against 15. Four seed
sets (the bench's seeds plus 0, 7, 13 and 29 on every run) at ss, N = 4..8, 0.8 steps, on
the fits that `signoff sim` made of this tree (dev sweeps outside the bench):

| logic | mean by ratio (MHz) | lowest | worst peaking at 0.3 steps |
|---|---|---|---|
| lock-time changes, doublet as before | 15.81, 14.93, 15.59, 15.29, 15.15 | 14.44 | 1.63 dB |
| doublet baseline from two readings at each end | 15.48, 14.89, 15.89, 15.03, 14.99 | 14.65 | 1.59 dB |
| the same with KP 44 (KI 32, KQ0 21) written through GAIN | 15.55, 15.47, 15.39, 16.03, 14.86 | 14.39 | 1.55 dB |

The averaged baseline narrowed the scatter but left the mean at about 15 MHz at N = 5, 7 and
8, and KP 44 raised N = 7 and lowered N = 8, within the seed scatter. Those are the three
attempts. The 0.8-step bandwidth at ss stays in signoff/pending with its best figure at the
bench's seeds.

The same scatter moves the peaking. On the logic as committed, with the far end of the
doublet averaged, the four seed sets read 0.3-step peaking of at most 1.30 dB at tt apart
from N = 5 with the bench's own seeds (1.54 dB), at most 1.49 dB at ss apart from N = 5
with seeds + 29 (1.56 dB), and at most 1.34 dB at ff. The bench's seeds at tt fall on the
1.54, so the peaking row is open at tt as well.

## Sign-off time, release 1.0

**The clean-clone CI passed 100 minutes.** At f3b8b9d it took 102 minutes (6146 s) and 702
sampled CPU-minutes on 8 cores. The eight runs that start first (the loop, step and mc
benches and the flow) kept every core busy for 38 minutes, so the spec phase ends when the
machine has worked through all the CPU time (89 minutes), and the faults came after it
(12 minutes, set by the model bench at ss). The ff loop bench alone ran 65 minutes.

**Longer steps in the tt decks.** The architecture's largest lever is the decks' step, set by
a convergence study at one corner. At tt the loop and step benches were started with a
largest step of 4 and of 5 ps (`SADRING_LOOP_STEP_PS`, `signoff sim signoff/sadring.toml loop
--corner tt` and `step`, schematic, at d331d4e). All four stopped in the 2.5 ns start run,
before REF's first edge: at 4 ps with "timestep too small" at 2.217 ns after singular-matrix
warnings at the thermal node of a TDC sampler (xtop.xtdc.xsample8), and at 5 ps at 0.052 ns.
So the study has no point past 3 ps to compare, and tt and ss stay at 3 ps. Curing the
sampler's and the divider's stalls is still open.

**The specification's split at tt and ff.** The specification lets two runs serve in place
of the whole transistor run where it would take over 30 minutes a corner: the settling run
on the model fitted at that corner, and ten reference cycles on transistors, started in
lock, which show the right count and a correction of the right sign. The loop deck alone
took 38.6 and 52.6 CPU-minutes at tt and ff in the CI at f3b8b9d, and no row judged there
needs the whole run, so the loop bench uses the split at tt and ff. The static phase error
is judged at ss, where the whole run stays. The ten-cycle run first checked the lock flag,
which read 0 at ff: started in LOCK, the flag needs 16 updates in the window, more than the
run has. The run now checks that the logic stays in LOCK (state 4), and the flag is judged
on the model's settling run, which holds it to the end of 120 cycles.

**The faults waited for two decks at a time.** The fit ran its decks two at a time and the
random-jitter estimate ran its six decks one after another, so the circuit fault's model
bench at ss took 12 minutes alone after every bench. The fit now runs up to four decks at
once (the TDC and the divider's restarts beside the ring, then every deck that needs the
ring's 4 GHz point), and the estimate runs its two ratios at once, each with the regulator's
noise deck beside the ring's. The model bench at ss read every figure as before, line for
line, in a run beside other benches (`signoff sim signoff/sadring.toml model --corner ss`).

**The CI with both changes.** The clean-clone `.ci/run` at af310a1 took 95 minutes (5688 s)
and 699 CPU-minutes and ended SIGNOFF OPEN, with every figure as at f3b8b9d but the power at
tt, now read on the ten-cycle run (1.234 mW against 1.220). Its spec phase took 5264 s and
its faults 296 s. The machine ran the same deck 1.45 times slower that day, mostly in the
first hour of the run (doc/cpu.md), so the whole gain does not show in the minutes.

**A 0.01 fF shunt on every node, after the CI.** ngspice's cshunt (1e-17 F) was tried on decks
cut from the CI's run folders at af310a1 (schematic), run alone on this machine. At tt the
start run then finished at 4 ps (689 points against 876 at 3 ps) but not at 5 ps (stopped at
0.07 ns). The ten-cycle run at tt and 4 ps took 6,146 points against 7,903 at 3 ps but as
much CPU (473 against 469 s), since each step needed more Newton iterations, and its errors
lay 1.0 to 4.2 ps above the 3 ps run's. At ff the ten-cycle run went through at 3 ps, past
the divider's old stall, in 8,031 points and 498 CPU-seconds against 11,674 and 623 at 2 ps,
with its errors 0.6 to 1.2 ps above the 2 ps run's, over the 0.5 ps we accept. Neither is
in the benches. The ff result is the one lead for the decks' cost: the shunt's own share of
the offset (0.7 ps on FB's last start edge at tt and 3 ps) would have to be separated from
the step's before a longer ff run and the step bench are compared.
