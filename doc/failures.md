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
