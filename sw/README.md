# Bring-up library

The bring-up library programs sadring's registers, starts the loop and reports its lock. It
is plain C that also compiles as C++ (sadring.h, sadring.c), and it reaches the hardware only
through the callbacks in a `struct sadring`, so the SoC supplies its own bus:

| member | use |
|---|---|
| `read32(user, address)` | read a 32-bit register at `base` plus its offset |
| `write32(user, address, value)` | write a 32-bit register |
| `wait(user, cycles)` | let the given number of reference cycles (2 ns each) pass |
| `user` | passed back to every callback |
| `base` | address of CTRL |

## Start-up

`sadring_defaults()` fills a `struct sadring_config` with the logic's reset values and a
ratio, and `sadring_start()` brings the loop up from it. It checks ID first and then writes
the ratio to CTRL with the enable clear, which also stops a running loop. STATUS must show no
ratio error at that point. TIMING, GUARD and GAIN are written next and read back, the sticky
bits are cleared, and the enable is set. From there the logic sequences the start-up
itself. In START it turns on the bias, waits `bias_wait` × 16 cycles, turns on the
regulator, waits `ldo_wait` × 16 cycles and only then starts the band search, so we don't
repeat that in software. The library waits out each of the two waits and reads STATUS after
each: no error after the bias wait, and the state out of START after the regulator wait
(`start stuck` otherwise). It then polls STATUS every 4 cycles for the lock flag, for at most
`lock_cycles` reference cycles, 300 by default, which is twice the specification's lock time.

The bound counts the cycles passed to `wait`. The bus time of the STATUS reads comes on top,
and on the register port clocked by CKL a read takes 2 reference cycles.

With the defaults the bias and regulator waits take 1155 cycles (2.3 µs), and in the
`bringup` bench the loop locked 85 to 110 cycles after it left START.

## Functions

| function | does | results |
|---|---|---|
| `sadring_defaults(config, ratio)` | reset values, the ratio and the default bound | |
| `sadring_start(device, config)` | whole start-up as above, then waits for lock | locked, timeout, calibration failed, ratio refused, start stuck, no device, device error, bad argument, loss limit refused, ok (manual mode) |
| `sadring_wait_lock(device, cycles)` | polls STATUS for the flag, bounded | locked, timeout, calibration failed, ratio refused, bad argument |
| `sadring_set_ratio(device, ratio, cycles)` | new ratio (the logic drops the flag and restarts acquisition itself), then waits for lock | as `sadring_wait_lock`, device error if the flag stayed up, ok if the loop is off |
| `sadring_stop(device)` | clears the enable and checks that the flag dropped | ok, device error, bad argument |
| `sadring_check(device, status)` | reads STATUS (and CODE, if `status` is given) | ratio refused, calibration failed, loss of lock, locked, not locked |
| `sadring_clear_loss(device)` | clears the sticky LOSS and UNLOCK bits in one write | ok |
| `sadring_result_name(result)` | the result's name, for logs | |

## Results

| result | meaning |
|---|---|
| `SADRING_OK` | done, with no lock to wait for |
| `SADRING_LOCKED` | the lock flag is asserted in STATUS |
| `SADRING_NOT_LOCKED` | the loop is off or still acquiring |
| `SADRING_TIMEOUT` | no lock flag within the bound |
| `SADRING_LOSS_OF_LOCK` | STATUS.LOSS or STATUS.UNLOCK is set, even if the loop has locked again since (see below) |
| `SADRING_CALIBRATION_FAILED` | the logic gave up (a gain it can't scale, or 4 failed band searches) |
| `SADRING_RATIO_REFUSED` | a ratio outside 4..8, sent to the logic with the enable clear, so the loop is off and STATUS shows the error |
| `SADRING_START_STUCK` | the loop was still in START after the bias and regulator waits |
| `SADRING_NO_DEVICE` | ID did not read 0x5AD00100 |
| `SADRING_DEVICE_ERROR` | a register did not read back as written, or STATUS disagreed with a write |
| `SADRING_BAD_ARGUMENT` | a null handle, callback or configuration, a field out of range (manual band over 7, manual code over 255, zero bound) |
| `SADRING_LOSS_LIMIT_REFUSED` | `loss_limit` is 0, with which the loop can never reach LOCK |

A bad argument or a refused setting is found before any bus access, so a loop that was off
stays off and a running loop keeps running. A refused ratio is different, because we do send
it. The logic then clears the enable and sets the ratio error in STATUS, so a running loop
is stopped and the cause stays visible. A ratio that doesn't fit the 4-bit field is sent as
0, because its low bits could name an allowed one.

After a timeout or a calibration failure the loop is left as it is. Clearing the enable would
also clear the calibration-failure bit, so the caller decides when to call `sadring_stop()`.

In manual mode (`config.manual`, `manual_band`, `manual_code`) the logic holds the band and
code in START and the ring runs open loop. `sadring_start()` then returns `SADRING_OK` once
STATUS shows the manual band.

## Loss of lock

`sadring_check()` reports `SADRING_LOSS_OF_LOCK` when either sticky bit of STATUS is set,
and the `loss` and `unlock` members of `struct sadring_status` tell which. LOSS means the
loop left LOCK for TRACK after `loss_limit` saturated or invalid readings. UNLOCK means the
lock flag fell while the loop was enabled, for any reason other than a CTRL write that drops
the flag by design (a new ratio, ENABLE, MANUAL, RESTART, or the band or code in manual
mode). A phase step of the reference sets UNLOCK alone. After a 100 ps step the flag is low
for 22 cycles while the loop stays in LOCK, and LOSS stays clear (`bringup` bench, model, at
bef898c). A jump beyond the TDC's range sets both. The library's own writes never set
UNLOCK, and both `sadring_start()` and `sadring_clear_loss()` clear both bits.

## Refused settings

A TIMING or GUARD setting is refused only where the logic can never reach LOCK with it, and
of all the values of those fields only `loss_limit` = 0 does that. FIX compares its count of
bad readings with LOSS_LIMIT on every update, and a count is never below 0, so FIX returns to
TRACK each time and TRACK hands over to FIX again. `loss_limit` = 1 locks.

Every other value lets the loop lock, though the end values below leave less margin than
the defaults. Each of them locks within 150 cycles and holds in the logic's bench (`make
rtl-test`), and `lock_run` = 1 also in the `bringup` bench.

| field | value | what the logic does |
|---|---|---|
| `lock_run` | 1 | the flag follows single readings, with no hysteresis. It still holds through 2,000 cycles with 3 ps of jitter on the detector. 0 acts as 1 in the logic and is refused as a bad argument. |
| `lock_run` | 31 | the flag takes 31 readings, past the 20 cycles of the lock-flag budget |
| `lock_window` | 0 | only Q = 0 readings count as inside |
| `lock_gross_ps` | 0 | every reading with Q ≥ 1 drops the flag at once, and the next Q = 0 reading raises it again |
| `guard` | 0 | the integral path is held at zero, so the loop runs proportional only and a frequency offset leaves a phase error |
| `search_limit` | 0 | acts as 1, one band search |
| `bias_wait`, `ldo_wait` | 0 | the logic goes on at once. These waits must cover the analog start-up, which the logic can't check. |

## Example

```c
static uint32_t soc_read(void *user, uint32_t address) { (void)user; return *(volatile uint32_t *)address; }
static void soc_write(void *user, uint32_t address, uint32_t value) { (void)user; *(volatile uint32_t *)address = value; }
static void soc_wait(void *user, uint32_t cycles) { (void)user; delay_ns(2 * cycles); }

struct sadring pll = {soc_read, soc_write, soc_wait, NULL, 0x40010000u};
struct sadring_config config;

sadring_defaults(&config, 6);
enum sadring_result result = sadring_start(&pll, &config);
if (result != SADRING_LOCKED) log("fabric clock: %s", sadring_result_name(result));
```

## Tests

`make sw-unit` (part of `make unit`) builds the library and tests/test_sadring.c once as C
(gcc, C99) and once as C++ (g++), both with -Wall -Wextra -Werror, and runs them against a
fake register file that follows the logic's rules for CTRL and STATUS.

The `bringup` bench (`make bringup`, and `signoff sim signoff/sadring.toml bringup --corner tt`)
closes the logic around the real-number model at the committed typical parameters
(model/sadring_params_tt.svh) under Verilator, with the harness in bench/bringup.cpp driving
the register port from the library's callbacks. A register access takes its two CKL edges
and `wait` advances the model by that many reference cycles. Every reported lock is checked
against the model's own flag, which must hold for 100 cycles, with FB's mean period within
1 ps of REF's and N CKOUT edges to every FB edge. A case that runs past 6000 reference cycles
or 20000 callbacks is stopped and counted as a failure. The bench prints a line a case and
`failures = N`, and exits non-zero only if the simulation itself breaks.

| case | expected |
|---|---|
| start_n4_fast_ring | ring 8 % fast with 1.3 times the gain per code: locked at N = 4 within 150 cycles of leaving START |
| start_n8_slow_ring | ring 8 % slow with 0.7 times the gain: locked at N = 8 within 150 cycles |
| start_n4 .. start_n8 | locked within 150 cycles at the typical ring |
| loss_of_lock_n8 | REF delayed by 1000 ps, loss of lock reported, then locked again and reported until cleared |
| ratio_change_8_to_5 | locked at N = 5 |
| enable_off_on_n5 | ring and regulator off, then locked again |
| ratio_3_refused_in_lock | ratio refused, loop off, ratio error in STATUS |
| ratio_9_refused_at_start | the same from reset |
| manual_band5_code140 | ok, ring running at the manual band and code, no flag |
| cannot_lock_n8_slow_ring | ring frequency scaled by 0.6, so 4.0 GHz is out of reach: timeout or calibration failure within the bound, never a flag |
| cannot_lock_n8_long_bound | the same with a bound of 3000 cycles |
| bad_input | ten calls with a null handle, callback or configuration or a field out of range, all refused with no bus access |
| unlock_ref_minus100ps_n8 | REF 100 ps earlier in lock: the flag falls and comes back inside LOCK, loss of lock reported with UNLOCK alone, reported after the relock until cleared |
| start_clears_unlock_n8 | the same step, then `sadring_start()` on the running loop: locked, and no loss reported after it |
| loss_limit_0_refused | loss limit refused with no bus access, the loop stays locked |
| loss_limit_1_n8 | locked within 150 cycles with `loss_limit` = 1 |
| lock_run_1_n8 | locked within 150 cycles with `lock_run` = 1 |

With the scaled ring and the default bound the library reports a timeout 458 cycles after
the loop left START (300 cycles of waits and 85 reads). The logic needs about 1390 cycles for
its 4 band searches before it reports a calibration failure, so only the 3000-cycle bound
sees that. These figures, and the lock times above, come from the model at the committed
typical parameters (`signoff sim signoff/sadring.toml bringup --corner tt`).
