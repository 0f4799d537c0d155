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
     - The oscillator cell itself (no VDD port). The ripple bench is not built yet.
   * - R5
     - Near threshold the ring's supply sensitivity reaches 4 to 9 /V, so 40 dB of PSRR
       is not enough for the open-loop ripple row.
     - Blocks ripple_deviation
     - SLVT ring devices and a regulator PSRR of 45 dB or more from 1 to 200 MHz.
     - ldo bench (bandwidth, PSRR figure). The ripple bench is not built yet.
   * - R6
     - References that follow the bias current carry supply ripple and droop onto the
       DAC ends, more than the guard distance in a droop.
     - Blocks ripple_deviation, droop_recovery
     - VREFL and VREFH filtered at 50 kHz or less, with a start-up switch across the
       filter resistors.
     - bias bench (bias_startup). The ripple bench is not built yet.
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
     - Not built yet: the model bench's bandwidth and peaking rows with jitter injected and
       reference modulation below one TDC step. Listed in signoff/pending.
   * - S6
     - A 2/3 divider chain gives FB a pulse one input period wide, so with FB leading by
       more than that, FB has fallen when REF samples it and the TDC's sign is reversed.
     - Blocks lock_all_corners, lock_time
     - The divider's FB comes from one flip-flop and splits each cycle into about two
       halves (one and two input periods at N = 3, four and four at N = 8), which holds
       FB high and low for at least 500 ps at the loop's operating points (a ratio N at N
       times 0.5 GHz and its one-cycle jumps).
     - div bench (figure fb_min_pulse_ps).
