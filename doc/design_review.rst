Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who
got only the requirement and the plan. They worked concrete cases through it by reading
and calculation, and every finding below was accepted and folded into the plan before the
first circuit was drawn. A second reading of the plan and the specification added the
cases S1 to S6. The last column names the test or run that covers each case in this
release, and says so plainly where that test is not built yet.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 28 12 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss the regulator's dropout caps VREG near 0.615 V (0.565 V in a 50 mV droop),
       but 4.0 GHz sat in the top codes, so the droop would drop the ring out of
       regulation and lose lock.
     - Blocks range_high, range_ceiling, droop_recovery
     - 4.0 GHz at VREG of 0.555 V or less at ss, VREFH at most 0.605 V at ss and lower
       at ff, and a model regulator clamped at the measured dropout.
     - Ring bench (range rows). The droop point of the ring bench, the ldo bench at VDD
       0.615 and 0.655 V and the model's droop row are not built yet.
   * - R2
     - A TDC launched by the gated UP or DN pulse forms no pulse below one or two gate
       delays of lead, so the held code is stale and FIX never exits.
     - Blocks lock_typical, lock_all_corners
     - Start-stop TDC: the first PFD edge launches the line and the second samples it
       every cycle, so a small lead reads Q = 0 and SGN gives the sign. A bubbled code
       is invalid.
     - tdc bench: small-lead sequence of 100, 0, 3, 6, 9 and 15 ps of both signs
       (figure seq_errors), and the closed loop.
   * - R3
     - The N-1 jump at N = 4 and the N+1 jump at N = 8 need ratios 3 and 9, which the
       divider did not have. The SYNC offset was understated.
     - Blocks lock_time
     - Divider ratios 3 to 9 (N = 3 + P), P range-checked in the logic, an immediate
       jump on a saturated reading, and the first reading after SYNC taken as a wrap.
     - div bench at ratios 3 to 9 (div_fmax) and its jump check; RTL bench cases.
   * - R4
     - Band enables at VDD levels put a VDD-gated device in series with every ring
       unit, outside the regulator, so supply ripple moves the frequency 3 to 6 times
       the limit.
     - Blocks ripple_deviation, supply_jitter
     - The band inputs pass through VREG-powered inverters inside the oscillator, which
       has no VDD port.
     - The oscillator cell itself (no VDD port). The ripple bench drives the band bits
       through VDD-powered kit inverters (make ripple, outside CI for its run time).
   * - R5
     - Near threshold the ring's supply sensitivity reaches 4 to 9 /V, so 40 dB of PSRR
       is not enough for the open-loop ripple row.
     - Blocks ripple_deviation
     - SLVT ring devices and a regulator PSRR of 45 dB or more from 1 to 200 MHz.
     - ldo bench (bandwidth, PSRR at 1, 3 and 10 MHz through the regulator and the VREF
       path together) and the ripple bench (make ripple).
   * - R6
     - References that follow the bias current carry supply ripple and droop onto the
       DAC ends, more than the guard distance in a droop.
     - Blocks ripple_deviation, droop_recovery
     - VREFL and VREFH filtered at 50 kHz or less, with a start-up switch across the
       filter resistors.
     - bias bench (bias_startup); ldo bench (VREF path rejection, 42 to 50 dB at 1 MHz);
       model droop row (0 cycles of relock at every corner).
   * - R7
     - A 55 degree phase margin with one cycle of latency and the regulator pole peaks
       above 2 dB.
     - Blocks peaking
     - Phase margin of 65 degrees or more with latency, peaking target 1.2 dB, loop gain
       held to 12 % by calibration.
     - Not built yet: the model bench's bandwidth and peaking rows.
   * - R8
     - FIX's single-code steps by the sign of x overshoot and the swing grows until the
       guard fires.
     - Blocks lock_time
     - Step toward the sign of x only while g k (k+3)/2 < \|x\|, else back toward the
       stored code, and restore the stored code on every sign change.
     - RTL bench (cold-start cases through FIX). The model's lock_time row is not built
       yet.
   * - R9
     - Tracking on the integer code leaves up to 0.085 % of frequency error, so the
       20-update hold never comes for many targets, and BAND needs more cycles than
       budgeted.
     - Blocks lock_time
     - Sigma-delta with 4 fraction bits from TRACK on, BAND's last count sets band and
       code, TDC range of 420 ps.
     - RTL bench cold-start cases; tdc bench (tdc_range). The model's lock_time row is
       not built yet.
   * - R10
     - A plain inverter line spreads about 1.84 between ss and ff, so the 12 ps step
       and the 420 ps range cannot both hold.
     - Blocks tdc_step or tdc_range
     - Delay stages whose delay follows a current, confirmed on the tdc bench.
     - tdc bench at every corner, both temperatures and both wire loads.
   * - R11
     - Two ranks of kit flip-flops made the loop about 4,000 FinFETs, too slow for one
       transistor run a corner.
     - Blocks the CI time and the loop rows
     - One rank of compact samplers, one transistor deck of about 80 reference cycles
       started in LOCK, and a CPU table per bench.
     - loop bench (prints its CPU time); the CPU table in the simulation cost notes.
   * - R12
     - A 14 % band step with an 11 % code span leaves 9.4 % overlap.
     - Blocks band_overlap
     - Band step of 13 % or less at a span of 11 % or more.
     - ring bench (band_overlap).

Second reading
--------------

A second reading of the plan and the specification found the cases below. Each held for
the plan as it stood, and each is entered here with what the design does about it now.

.. list-table::
   :header-rows: 1
   :widths: 4 28 12 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The stored code of the LOCK guard was set on leaving TRACK and never refreshed, so
       a slow drift (the die warming, the references settling through their 50 kHz
       filter) pushes the needed code past the guard distance, the guard restores a stale
       code and lock is lost although the band has range to spare.
     - Blocks lock rows under drift
     - In LOCK the stored code follows the integral path by one code every 64 updates.
     - RTL bench case of slow drift over three times the guard distance (lock held). No
       specification row drifts temperature.
   * - S2
     - The guard compared the whole PI output with the stored code, so a 300 ps reference
       step at N = 4 asked for more than D codes through Kp, the guard cancelled it, and
       the error stayed at 300 ps with the lock flag still high.
     - Blocks lock rows, hides loss of lock
     - The guard acts on the integral part only and leaves Kp x free. The lock flag
       clears after 16 updates with \|x\| above 2 steps, and at once on a reading of 8
       steps or more.
     - RTL bench cases of 300 ps steps of both signs.
   * - S3
     - References made from a beta-multiplier current through resistors rise with
       absolute temperature, so the top of the range falls by about 40 % from 105 °C to
       0 °C and the ceiling is passed at ff.
     - Blocks range_high, range_ceiling
     - The reference voltage is an NMOS gate-source voltage (falling with temperature)
       plus the core current through a resistor (rising), flat within 2.5 mV from 0 to
       105 °C at every corner. The ring bench drives its DAC from the real bias.
     - bias bench (references at both temperatures); ring bench at 0 and 105 °C.
   * - S4
     - TRACK had no exit to BAND, so a loop whose needed code drifts past 0 or 255 stays
       in TRACK for good and reports nothing.
     - Blocks relock after drift
     - TRACK returns to BAND when the code stays at an end of its range, or when frequency
       lock does not come within its budget. Calibration failure is reported after four
       searches.
     - RTL bench case of drift across a band edge (relocks through BAND), and the
       calibration-failure case.
   * - S5
     - Near zero error the TDC reads only plus or minus half a step, so its slope is set
       by jitter rather than by the step, and the loop gain near lock can exceed the
       calibrated one by 1.4 to 2.2 times.
     - Risks bandwidth and peaking
     - Q = 0 readings have their own proportional weight (GAIN register, KQ0), to be set
       from the estimated jitter.
     - The model bench's bandwidth and peaking rows, with 2 ps of reference jitter and
       modulation below one TDC step (see V6).
   * - S6
     - A 2/3 divider chain gives FB a pulse one input period wide, so with FB leading by
       more than that, FB has fallen when REF samples it and the TDC's sign is reversed.
     - Blocks lock_all_corners, lock_time
     - The divider's FB comes from one flip-flop and splits each cycle into about two
       halves (one and two input periods at N = 3, four and four at N = 8), which holds
       FB high and low for at least 500 ps at the loop's operating points (a ratio N at N
       times 0.5 GHz and its one-cycle jumps).
     - div bench (figure fb_min_pulse_ps).

Review of release 0.1
---------------------

A second round read the netlists, benches and logic of release 0.1, ran its CI on a clean
clone and ran the logic's behavioural loop around further cases. A further reviewer then
read the revised plan and recomputed its numbers (V13 to V16). The last column says what
covers each case in release 0.3, and says so plainly where the case stays open.

.. list-table::
   :header-rows: 1
   :widths: 4 28 12 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The sign came from a separate sampler on FB with a corner-dependent decision
       point and a few ps of hysteresis, so the loop rested at -20.9 ps at tt, +5.7 ps
       at ss and -26.9 ps at ff, where the lock flag stayed low.
     - Blocks lock_all_corners
     - SGN from a mutex on the PFD's two flip-flop outputs, captured on the samplers'
       clock and held to the next cycle. The PFD uses our own flip-flops.
     - tdc bench (leads of 2 and 3 ps of both signs read Q = 0 with the right sign at
       every condition); mc bench (mean zero crossing +0.76 ps at ss); loop bench at
       every corner.
   * - V2
     - The regulator's PSRR is 22 to 37 dB and its dropout about 60 mV at ss 105 °C,
       measured with a resistor load and a clean bias.
     - Blocks ripple_deviation, risks supply_jitter and droop_recovery
     - 4.0 GHz at VREG of 0.50 V or less at ss, 100 mV of headroom through the droop,
       PSRR of 42 dB or more with the real bias, DAC and ring.
     - ldo bench at every condition with the ring's measured load and the real bias
       and DAC: 38.7 to 49.9 dB at 1 MHz through the regulator and VREF path together,
       42 to 63 dB for the regulator alone; dropout 20 to 42 mV. The top code sits at
       0.510 V at ss 105 °C, 105 mV under VDD through the droop. The 48 dB target of V15 is
       missed at 105 °C; the figures are in signoff/pending and doc/failures.md.
   * - V3
     - A quarter of the error a update gave a 44 to 52 MHz closed-loop bandwidth.
     - Blocks bandwidth
     - Kp of 0.21 of the error an update (GAIN register 53 in Q0.8), set in the
       logic's loop with its real timing. Nonzero readings come out half a step small
       through the fitted zero bin, so the linear loop sits near 20 MHz at this Kp.
     - model bench (bw_mhz at every ratio and corner); logic bench bandwidth cases.
   * - V4
     - VDD-domain buffer stages and the DAC decoder couple supply ripple into the
       frequency read at CKOUT.
     - Risks ripple_deviation and supply_jitter
     - The ripple row reads the ring after the buffer's VREG-domain stage; the VDD-domain
       delays are fitted per block (buf, div, PFD) and carried by the model.
     - model fit (delay sensitivities); model bench supply_jitter. The DAC's decoders run
       from an RC-filtered VDD (20 kohm, 2 pF). The ripple bench reads the ring at the
       buffer's VREG-domain stage and prints CKOUT beside it (make ripple).
   * - V5
     - TDC step 11.65 ps at ss 105 °C wire 2, range 453 ps at ff, ff wire-2 runs
       aborted, and 1 to 16 wrong codes in every run.
     - Blocks tdc_step, tdc_range, lock
     - RC stages with a 20-fin driver into a 40-fin gate, one lead stage and a buffer
       that centre the zero code, inputs through a 4 ps RC in the bench.
     - tdc bench at every condition: step 11.0 ps worst, range 474 ps worst, every run
       complete; tdc_sequence met at 11 of 12 conditions (2 wrong codes at ff 105 °C
       wire 2, listed in signoff/pending).
   * - V6
     - Q = 0 readings act as a bang-bang detector whose gain is set by jitter.
     - Blocks bandwidth and peaking
     - The zero-bin weight is set from the measured TDC step on every entry to LOCK and
       servoed on sign statistics of Q = 0 readings. The Q = 0 step (KQ0 29) rises by an
       eighth for every third reading of one sign in a row, up to 14 eighths, which holds
       the gain as the error grows. Bandwidth measured with 2 ps of reference jitter and
       modulation of 0.3 and 0.8 step.
     - model bench bandwidth and peaking rows: 18.1 to 23.2 MHz and at most 1.22 dB over
       the three corners on the fits of the release's clean-clone run (model).
   * - V7
     - Ring devices at l = 40 and 100 nm, which the kit cannot draw.
     - Risk
     - Every device at 20 nm, longer channels as stacks.
     - Every ring device at 20 nm, each position a stack of two; ring bench at every
       condition (range rows met with 1.891 GHz lowest and 4.449 GHz highest worst).
   * - V8
     - The gross threshold was in TDC steps, and the lock flag stayed up two cycles
       after a ratio write. The bench checked only the last 20 cycles of a hold.
     - Blocks lock_time, risks the lock rows
     - Threshold held in ps and converted with the measured step; a CTRL write that
       changes ratio, enable or the manual band or code clears the flag on its own
       edge; the whole 100-cycle hold is checked.
     - logic bench cases of 100 ps steps at a step of ±30 %, and ratio, code and enable
       writes; model bench lock_time (141, 140 and 138 cycles at tt, ss and ff).
   * - V9
     - The small-lead sequence could not fail.
     - Risk
     - Locked row tdc_sequence.
     - tdc bench.
   * - V10
     - The loop run lasted 40 cycles from a probe's code with an unsettled integral, and
       the flag was read at one sample.
     - Risks static_phase_error
     - Start from the model's settled band, code, fraction, integral and gains; run until
       settled by the specification's rule; flag high through all of the last 20 cycles.
     - loop bench: one 66-cycle run a corner, read where it first settles (after 54, 40
       and 58 cycles at tt, ss and ff), locked at every corner.
   * - V11
     - CI took 82 minutes, the loop decks starting last.
     - Blocks the CI aim
     - Loop, step, mismatch and model rows first; decks at a 3 ps step from a short
       start; block benches cut to about 100 CPU-minutes.
     - CI minutes printed by .ci/run (45 minutes in a clean-clone run of release 0.2,
       against the 30-minute aim); the CPU table in doc/cpu.md.
   * - V12
     - Acquisition never runs on transistors; the level shifter's centring and VREG's
       slew were not in any model.
     - Risks lock_time
     - The model carries the shifter's centring time and VREG's slew, fitted at the
       corner.
     - model fit; model bench lock_time.
   * - V13
     - A 60-cycle deck a corner costs 62 CPU-minutes.
     - Blocks the CI aim and the 120-minute limit
     - Two decks a corner (loop and step), each started in LOCK from the model's state.
     - loop and step benches print their CPU time; doc/cpu.md. In the clean-clone CI at
       777e85f the decks took 27 to 33 CPU-minutes at tt and ss and 36 to 43 at ff, where
       the 2 ps step is needed; the overrun is listed in signoff/pending (deck_cpu).
   * - V14
     - Kp for 20 MHz depends on when the code reaches the ring.
     - Blocks bandwidth
     - Kp set in the logic's loop, PI zero near 1.2 MHz, gain calibration within ±10 %.
     - logic bench gain-spread cases; model bench bandwidth at every ratio.
   * - V15
     - 0.03 % of ring deviation at 5 MHz alone gives 6.6 to 8.3 ps of closed-loop jitter.
     - Blocks supply_jitter
     - Ring deviation of 0.012 % or less from 3 to 10 MHz (PSRR of 48 dB there).
     - model bench supply_jitter with the fitted rejection of both paths: 6.09, 5.79 and
       7.17 ps at tt, ss and ff in the clean-clone CI at 777e85f, met, though the plan's
       48 dB is missed at 105 °C; sij_clean_pp_ps prints the loop's own pattern (5.3, 4.3
       and 5.7 ps at tt, ss and ff), above the 2 ps budget line at the present code step.
   * - V16
     - VREFH at 0.591 V leaves 24 mV through the droop at ss.
     - Blocks range_high margin and droop_recovery
     - VREFH at 0.515 V or less at ss, the top band 5 % faster.
     - ring bench: 4.0 GHz at VREG 0.465 V and the top code at 0.508 V at ss 105 °C
       wire 2; model droop row (relock 0 cycles at every corner).

Review of the release 1.0 work
------------------------------

A clean clone at 304a56d ran CI on a machine about 1.9 times slower a simulation step than
the one of the CPU table, took 1 h 59 min and failed, because the ff loop and step decks
reached their own time limit of 3600 s and mc had not finished within its 40 minutes. The
files were then read again by block. V17 to V21 concern the sign-off's cost and two of its
measurements. V22 to V32 concern the logic, the loop's gains and the block benches. Of
these, V25, V27 and V28 are built and V24 is built in part (below); the others are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 28 12 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V17
     - The sign-off needs about 350 CPU-minutes on the machine of the CPU table and 714 on
       a machine half as fast, where CI runs past its limit of 120 minutes.
     - Blocks every landing on a slower machine
     - At most 350 CPU-minutes with the ripple bench and every bench's own fits, at most
       30 CPU-minutes a run, at most 50 minutes; loop decks by each corner's settle count,
       the step deck 40 cycles after the step.
     - doc/cpu.md and `ci minutes`. Not met: the clean-clone CI at af310a1 took 95
       minutes and 699 CPU-minutes without the ripple bench, its longest run the flow (88
       CPU-minutes), with the specification's split for lock at tt and ff. Listed in
       signoff/pending (ci_time, deck_cpu, ripple_cpu).
   * - V18
     - Benches stopped ngspice, the fit and the model after a number of seconds, so a run
       that was merely slow became an error.
     - Blocks lock_all_corners and model_match on a slower machine
     - No wall-clock limit in any bench; each bench's ``minutes`` in the sign-off at
       least three times its CPU time.
     - Built. The clean-clone CI at 777e85f ran every bench to its end.
   * - V19
     - The ripple bench ran outside CI at 17 to 37 CPU-minutes a run.
     - Leaves ripple_deviation unjudged in CI
     - One window of tones at odd multiples of 200/21 MHz and a single 200 MHz tone, kit
       schematic inverters as static drivers, in CI at all 12 conditions.
     - The bench is built and met the row at all 12 conditions with `make ripple`, but at
       12 to 23 CPU-minutes a run, and up to 43 with its control, it stays outside CI
       (signoff/pending, ripple_cpu).
   * - V20
     - The simulator's period pattern folds onto ripple tones at about half the
       conditions.
     - Misleads ripple_deviation
     - Each condition's step chosen from a probe run so that no fold of the first four
       harmonics lands within a bin of a tone; a control without ripple at one condition
       a corner.
     - ripple bench and its unit tests; the controls read at most 0.0005 %.
   * - V21
     - model_err_pct as an rms over 60 cycles passed a model with twice or half the gain.
     - Misleads model_match
     - The largest difference over the 40 cycles after the step, the model started from
       the deck's first error through the same cycles.
     - step bench and its unit tests; 3.91, 10.10 and 11.32 % at tt, ss and ff in the
       clean-clone CI at ae7b2ea.
   * - V25
     - 118 mW of logic power was report_power's vector-less estimate with OpenSTA's
       default activities, about 15 toggles a node a cycle.
     - Misleads logic_power
     - The routed netlist with the kit's cell models in the closed loop around the model
       (cold start at N = 8, then 2,000 locked cycles), its VCD read at the typical
       library with every cell pin annotated; zero-delay, so glitches are left out.
     - flow bench: 1.46 mW in lock (1.24 mW over the whole run) with all 59,146 pins
       annotated in the clean-clone CI at ae7b2ea; tests of the report parser.
   * - V27
     - The sticky loss bit was set only on the way from LOCK back to TRACK, so a 100 ps
       reference step that dropped the flag inside LOCK left sadring_check reporting lock.
     - Misleads STATUS
     - A sticky UNLOCK bit (STATUS[11], write one to clear), set by every fall of the flag
       while enabled that no write caused; sadring_check reports it as a loss of lock, and
       sadring_start and sadring_clear_loss clear it.
     - logic bench case unlock_reference_minus100ps and bring-up case
       unlock_ref_minus100ps_n8 (loss of lock reported), with the cases beside them for a
       write that drops the flag.
   * - V28
     - A MANUAL write in lock with the same ratio did not restart; LOCK_RUN = 1 raised the
       flag for one cycle at the old frequency after a ratio write; LOSS_LIMIT = 0 kept
       FIX from ever reaching LOCK and the library took it.
     - Misleads the modes
     - Any change of MANUAL restarts the loop; the lock detector counts only in LOCK,
       enabled and not restarting; the library refuses LOSS_LIMIT 0, the one TIMING or
       GUARD value that can't lock. LOCK_RUN = 1 locks once the detector counts only in
       LOCK, so the library accepts it. The detector's run compare also wrapped from 31 to
       0, which could keep the flag down after a gross reading inside the window; it is
       six bits wide now.
     - logic bench cases for each (0 failures in 69 cases in the clean-clone CI at
       ae7b2ea), bring-up cases (0 in 21 there) and the library's unit tests (loss limit
       refused).
   * - V24
     - The whole update settled in the cycle that reads q: a 56-bit popcount, two gain
       multiplications, a 34-bit sum with its absolute value and compare, a four-operand
       sum and a clamp; the FIX reach multiplied two chained products. Setup -4.4 ns at
       the slow library.
     - Blocks flow_setup
     - Built in part. Q and SGN in flip-flops at CKL with no logic before them, an edge
       detect and an encoder; the gains after calibration as three signed powers of two
       (sadring_gain_products, one multiplier four bits a cycle); the FIX reach as running
       sums of g k (k + 5), for the two updates of latency; the integral saturating at
       2^10 codes; the TRACK filter, the FIX reach and the PI in modules of their own.
       Each gain is held as its value, and each bit of the reading's magnitude picks a
       fixed shift of it into one carry-save sum; TRACK puts the previous reading's rows
       into the same sum. Gains KP 42, KI 32, KQ0 21, TRACK at 0.2 of deadbeat. Setup is
       met: +0.069 ns at the slow library and +0.404 ns at the fast one, hold +0.020 ns,
       no violations (clean-clone CI at 7ae8e6c). Not yet: the 4,500 cells (21,394 after
       synthesis), the flow's 12 CPU-minutes (74), and bandwidth and peaking at ss.
     - flow bench (setup, hold, cells; README, The logic's layout), logic bench (73 cases,
       identical figures before and after the sums were rebuilt), model bench; the
       remaining figures are in signoff/pending (bandwidth, peaking).

Second review of the release 1.0 work
-------------------------------------

A clean clone of main at d328ce4 ran CI on two hosts, and three readers read the landed
files by block: the closed-loop decks with their fits, the ripple and block benches, and
the logic with its flow, power and jitter budget. V33 to V35 and V40 are built here. V36
to V39, V41 and V42 concern the decks, the ripple bench and the cost table, and are not
built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 28 12 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V33
     - Every restart went to READY, and the bias and regulator enables were set only in
       BIAS_WAIT and LDO_WAIT, so ENABLE with RESTART from off, or a ratio or MANUAL write
       during the waits, left the regulator off and band search ran on a dead ring.
     - Blocks lock_time, misleads STATUS
     - A restart during BIAS_WAIT or LDO_WAIT keeps its place in them, which covers
       RESTART in the write that sets ENABLE; the enables fall only when ENABLE is cleared.
       The bring-up library refuses a BIAS_WAIT under SADRING_BIAS_WAIT_MIN (94, 3.01 µs,
       the regulator's own bias at ss from V29); the library's and the logic's default is
       100 (3.2 µs).
     - logic bench cases startup_enable_restart_from_off, startup_ratio_write_at_20 and
       startup_manual_write_at_20 (each locks, with bias and regulator on whenever the loop
       has left START and never falling); bring-up case bias_wait_floor_minus_1_refused and
       the library's unit tests (93 refused, 94 accepted, default above the floor).
   * - V34
     - In LOCK a stopped FB left the samplers holding their last code, which stayed valid,
       so LOCK and the flag held while the code walked; UPD was never used.
     - Misleads the lock flag, STATUS and the library
     - A reading counts only if the synchronized FB edge count changed since the reading
       before; a stale one is invalid and counts toward LOSS_LIMIT. UPD stays an analog
       strobe only, and the logic says so.
     - logic bench case fb_stopped_in_lock (the flag falls 11 cycles after FB stops at
       LOSS_LIMIT 8, UNLOCK set, state TRACK); bring-up case fb_stopped_in_lock_n8 (the
       library reports the loss with UNLOCK set).
   * - V35
     - PRDATA was a combinational decode of PADDR between the SDC's 800 ps input and
       output delays; 32 of the 44 endpoints that failed on the first pipelined attempt
       were this path.
     - Blocks flow_setup
     - PRDATA registered at the edge of the APB setup phase, zero wait states kept; the
       datasheet says when a read shows a write, and sadring_stop waits one reference
       cycle before it reads STATUS.
     - flow bench at the slow and fast libraries (setup met, +0.069 ns at slow in the
       clean-clone CI at 7ae8e6c), the reset test reading every register through the port,
       and every bench that reads a register (logic, bring-up, flow workload).
   * - V40
     - flow_setup's pending row and the failure notes cited a development branch and a
       commit that a clean clone does not hold.
     - Misleads the pending list
     - The datapath is on main, and signoff/pending and the failure notes cite only what
       main holds; the earlier attempts are written out with their figures (failure notes,
       Pipelined datapath, release 1.0).
     - reading signoff/pending and the failure notes
   * - L1
     - Lock time reached 174 cycles at ss and 246 at ff at start phases between the
       eight sampled.
     - Blocks lock_time
     - Sliding frequency hold, bounded wraps, SYNC placement.
     - lock_time_phases: 400 start phases.
   * - L2
     - The model's divider restarted a reference period late, missing the chip's first FB
       edge after SYNC.
     - Misleads lock_time
     - Divider parks as sadring_div; TRACK's short count; code step on repeated wraps.
     - div_restart; lock_time_phases (open).
   * - L3
     - The 0.8-step bandwidth at ss fell under 15 MHz with the doublet's scatter.
     - Blocks bandwidth
     - Doublet's far end averaged; still open.
     - bandwidth at ss.
   * - L4
     - The code step on repeated wraps left TRACK's path into the code at -0.068 ns.
     - Blocks flow_setup
     - The jump's period joins the sum as rows of its own, signed from a register of its own.
     - flow_setup (+0.037 ns).
