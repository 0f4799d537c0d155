# Real-number model

The model closes sadring_logic, unchanged, around real-number models of the analog blocks,
so that cold start, calibration and the long loop runs can be simulated in seconds. It is
event driven SystemVerilog for Verilator (`--timing`, 1 ps / 1 fs), one block a file in
model/. Every number in it comes from one generated include of localparams, written by
`write_params` in model/run.py from the fit at the corner. Their names are the fit's keys.
The committed model/sadring_params_tt.svh comes from the fit at tt, and its first line says
how it was made. Each of the loop, step and model benches runs the fit itself in its own run
folder and leaves fit.json there, so no bench is judged on another bench's fit. The include
is regenerated with `signoff sim signoff/sadring.toml model --corner tt --out build/try/model_tt`
and then `make model-params FIT=build/try/model_tt/spec/model/tt/fit.json`. The unit tests
use the hand-made typical case in tests/cases/model_params_typical.json instead, so that
they don't depend on a fit.

## Blocks

| module | model |
|---|---|
| sadring_model_bias | VREFH = min(VREFH, VDD − vrefh_dropout_v), VREFL divided from it. VDD reaches both through vref_psrr_db. |
| sadring_model_dac | VREF = VREFL + (VREFH − VREFL)·D/256, settling with dac_tau_ns. |
| sadring_model_ldo | VREG follows min(VREF + ldo_offset_v, VDD − ldo_dropout_v) through one pole at ldo_bw_mhz and a slew limit of ldo_slew_v_per_ns. VDD reaches VREG through ldo_psrr_db. |
| sadring_model_dco | f = f_band(VREG)·(1 + k·ΔVDD). Between two grid points ln f is the blend of the parabolas through the three points either side, weighted by the distance across the segment (a single parabola in the end segments), and beyond the grid it follows the end segments. The period is taken afresh every half period. |
| sadring_model_buf | Ring to CKOUT and to CKDIV through delays that move with VDD. No edge passes until the level shifter has centred, shift_centre_ns after the ring starts, except at the first ring start of a run started from the presets. |
| sadring_model_div | Ratio 3 + P, P taken at each FB rise, FB through a delay that moves with VDD. SYNC parks the divider with FB low from the first CK edge after it rises until div_release_ps after the REF rise that samples it. FB then rises at the first CK edge and every ratio edges from there, as sadring_div does. |
| sadring_model_tdc | Three-state PFD and start-stop TDC. e = t(FB) − t(REF) gives Q from the zero-bin edges and the step (56 taps at most) and SGN from the sign offset. Q, SGN and UPD follow the second edge after the PFD's delay. |
| sadring_model_loop | The blocks around sadring_logic, with the reference (phase advance, sine modulation, Gaussian jitter from a fixed seed) and VDD (ripple, droop). Its PRESET_ parameters are the logic's, and three scale factors, all 1 in the model bench, spread the blocks for the logic's bench: the ring's frequency, its gain (ln f scaled about the grid's middle point) and the TDC step with its zero bin. |
| sadring_model_bench | The harness. Plusargs choose the start (cold, or the logic's presets) and the stimulus, and it prints one line a reference cycle. |

The analog nodes (VDD, VREF, VREG) are updated every 20 ps. At the start of a run, while
reset is asserted, the DAC and regulator sit at their targets, so every run starts with bias
and regulator ready. The fit gives the PSRR's magnitude only, so ripple reaches VREF and
VREG in phase with VDD. Without ripple, the supply paths use their rejection at the lowest
fitted frequency, which is what the droop sees. Each delay's VDD sensitivity is the signed
slope of delay against VDD (ps/mV), negative for a gate that slows at low supply.

## Experiments of the model bench

benches/model.py fits the blocks at the corner, builds the model and runs the experiments
below. Every run uses a fixed seed.

| figure | experiment |
|---|---|
| lock_cycles, lock_cycles_phases | Cold start at N = 4..8, each from 400 ring start delays in 5 ps steps over a reference period (0 to 1,995 ps against REF). Cycles from the enabling write until the lock flag asserts and stays up for 100 more, and a run ends there. A run that never holds the flag prints its length plus one. lock_cycles is the worst of the specification's 8 start delays (0 to 1,750 ps in 250 ps steps), lock_cycles_phases the worst of all 400. |
| bw_mhz, peaking_db | Cold start through the logic's own calibration at each ratio, 2 ps rms reference jitter, then reference phase modulation of 0.3 and 0.8 TDC steps at 13 frequencies from 1 to 62.5 MHz (whole numbers of reference cycles a period). The transfer is the least-squares sine fit of FB's phase over the reference's, over at least 2,000 cycles. The −3 dB point is interpolated in log frequency. One line each a ratio, the worse amplitude. The zero-bin weight is held (CTRL[3]) from the modulation's start. |
| droop_relock_cycles | Locked at N = 8, VDD falls 50 mV in 2 ns, stays 100 ns and returns in 2 ns. Cycles from the droop's start until the flag is up and \|e\| ≤ 30 ps for the rest of a 400-cycle run. A band search counts every cycle to the end of the run. |
| sij_pp_ps | Locked at N = 4 and 8, 10 mV peak on VDD at 12 frequencies from 1 to 200 MHz. Peak-to-peak TIE of CKOUT over at least 2 µs and three ripple periods, after 250 cycles or one ripple period of settling, against the grid of the reference period over N. |
| sij_clean_pp_ps | The same runs as sij_pp_ps at N = 4 and 8 with no ripple: the loop's own pattern (the sigma-delta's code steps, the PI's corrections and the Q = 0 dither), which is part of every ripple run's figure. Printed, not a row. |
| rj_rms_ps | The random-jitter estimate of model/jitter.py. |
| div_restart_mismatches | The fit drives sadring_div through 12 restarts, with REF's rise 135 to 25 ps ahead of a CK edge in 10 ps steps, and places div_release_ps midway between the leads whose FB came a CK edge late and those whose FB came on the first edge. The model's divider alone (model/sadring_div_check.sv) then takes the same CK, REF and SYNC edges. A restart counts when either of its first two FB rises lands on another CK edge than the transistors' or more than 4 ps (half the smallest TDC step) away. |

The bench also runs the bandwidth sweep with the PI gains written at 0.85 and 1.15 of
nominal, as a stand-in for a calibration error, and prints those results as notes.

We hold the zero-bin weight while the reference is modulated because a real reference
has no modulation. The weight's servo reads the signs of Q = 0 readings, and a
modulation of a few picoseconds correlates those signs by itself, so a weight adapted
during the sweep would belong to a loop that no user runs. The bandwidth measured is
therefore that of the loop with the weight it reached in 2 ps of jitter alone, 300
cycles after the lock flag. The logic sets that weight on entry to LOCK from the TDC
step (9.1 ps over the step), and by then the servo has moved it by 2 % at most. Left
running, the servo drifts further down (1.0 to 0.63 in 39,000 cycles at tt, N = 8,
measured before the adaptive Q = 0 step below and not repeated since), which the
bandwidth figures do not cover.

Sub-step modulation stays inside the TDC's zero bin, so the figure is that of the Q = 0
path, a sign detector whose gain falls as the error grows. With a fixed KQ0 the 0.8-step
modulation gave about 0.55 of the bandwidth of 0.3 step. The logic therefore raises the
Q = 0 step while readings run on one side (three in a row add one eighth of KQ0, up to 14
eighths, and any other reading takes two eighths off). On the fits of the release's
clean-clone run, KQ0 29 and KP 53 gave 18.1 to 23.2 MHz at tt, 18.8 to 23.2 at ss and
18.6 to 21.4 at ff over both amplitudes and every ratio, peaking at most 1.22 dB (model,
`--only lock,bandwidth`), on the logic that acted on a reading in the cycle that read it.
The registered reading adds an update of latency, and with KP 42, KI 32 and KQ0 21 the
bench reads 15.6 to 17.6 MHz at tt, 15.0 to 26.1 at ss and 15.8 to 17.4 at ff, peaking up
to 1.56 dB at ss (model bench at 98ea466): the 0.3-step figures at ss are over the row,
and the failure notes (Loop gains for the registered reading) give the gains tried. Note that the model loop passes the logic's own gains, which a
unit test checks, because a default kept in sadring_model_loop once ran both benches at a
KQ0 the logic did not have.

`python3 benches/model.py --params FILE --out DIR` runs the bench outside signoff on a
parameter file in place of the fit. It then has no corner environment, so the random-jitter
figure fails.

For the transistor decks, `settled_state` in model/run.py cold-starts the model at 4.0 GHz
(N = 8), runs 600 cycles, checks that the loop has settled (the specification's rule) and held
LOCK over the last 40, and returns the logic's registers there as its LOCK presets: band,
stored code and fraction, integral, period in TDC half steps, DCO gain, zero weight and the
KP, KI and KQ0 registers. The preset run also needs the phase of its first pair, which is
returned as settled_phase_ps and set through the ring's start delay. A model run started this
way is settled from its first update. On the hand-made typical case its error has a mean of
−0.2 ps and stays within 1.4 ps of it. On the fit at tt, where the loop rests at −4.6 ps, the
mean is −4.65 ps and the error stays within 3.3 ps of it, the same ripple as the cold run's
last 40 cycles (−6.6 to −1.4 ps). The lock flag, which has no preset, rises after its usual run of good cycles.
`step_response` starts from the same presets with the first phase error that the step deck
measured on transistors, runs the deck's cycles before the step, moves REF 100 ps earlier at
the same edge as the deck and returns the errors before the step and of the 40 cycles from it.
The harness applies its stimulus after the cycle numbered stimulus_at and REF takes it one
edge later, so the step needs at least two cycles before it.

## The TDC fault

The circuit fault `circuit_model` (tests/faults/tdc_driver_four_fins.patch) draws the TDC
stage's driver with 4 fins instead of 20. The driver's resistance then adds to the stage's
1 kohm, and the fit at ss reads a step of 20.0 ps against 10.3 ps clean. The logic measures
the period in steps and sizes its gains from it, and the model still locks at every ratio
and start phase (213 cycles at worst). The TDC's quantization rises from 3.3 to 6.5 ps rms,
which takes the random-jitter estimate at ss from 3.46 to 6.52 ps, past its 5 ps limit.
These figures come from the model on the schematic fit, `signoff sim signoff/sadring.toml
model --corner ss -j 1` on a clean and on a patched tree.
