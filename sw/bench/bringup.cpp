// Bring-up library against the logic and the real-number model under Verilator

#include "Vsadring_bringup_top.h"
#include "verilated.h"

#include "sadring.h"

#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <memory>
#include <stdexcept>
#include <string>

namespace {

constexpr double REF_PERIOD_PS = 2000.0;
constexpr double LOCK_WINDOW_PS = 30.0;
constexpr long SPEC_LOCK_CYCLES = 150;
constexpr long HOLD_CYCLES = 100;
constexpr long CASE_BUDGET = 6000;
constexpr long CASE_CALLS = 20000;

// Top of band 7 at the top code is about 5.2 GHz at the typical parameters, so at
// this scale the ring stops near 3.1 GHz and N = 8 (4.0 GHz) can't be reached.
constexpr double SLOW_RING = 0.6;

struct SimulationBroken : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct CaseOverrun : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Outcome {
    bool pass;
    std::string text;
};

std::string format(const char *pattern, ...) __attribute__((format(printf, 1, 2)));

std::string format(const char *pattern, ...)
{
    char buffer[512];
    va_list arguments;
    va_start(arguments, pattern);
    std::vsnprintf(buffer, sizeof buffer, pattern, arguments);
    va_end(arguments);
    return buffer;
}

class Harness {
public:
    Harness() : top(new Vsadring_bringup_top(&context, "top"))
    {
        ticks_per_ps = static_cast<uint64_t>(std::llround(std::pow(10.0, -12 - context.timeprecision())));
        if (ticks_per_ps == 0) throw SimulationBroken("time precision coarser than 1 ps");
        top->rst_n = 1;
        top->run = 0;
        top->ring_scale = 1.0;
        top->ring_gain = 1.0;
        top->ref_advance_ps = 0.0;
        top->fb_stopped = 0;
        top->psel = 0;
        top->penable = 0;
        top->pwrite = 0;
        top->paddr = 0;
        top->pwdata = 0;
        top->eval();
        last_ckl = top->ckl;
    }

    ~Harness() { top->final(); }

    // the reset needs a falling edge, since two-state signals start low
    void reset(double ring_scale, double ring_gain = 1.0)
    {
        top->run = 0;
        top->rst_n = 1;
        top->ring_scale = ring_scale;
        top->ring_gain = ring_gain;
        top->ref_advance_ps = 0.0;
        idle_bus();
        advance_ps(1.0);
        top->rst_n = 0;
        advance_ps(5000.0);
        top->run = 1;
        advance_ps(500.0);
        top->rst_n = 1;
        advance_ps(1.0);
    }

    // n rising CKL edges, then 1 ps past the last
    void edges(long count)
    {
        long target = cycles + count;
        while (cycles < target) next_slot();
        advance_ps(1.0);
        if (case_cycles > case_budget) throw CaseOverrun("case ran past its budget of reference cycles");
    }

    // APB: setup on one edge, access on the next; the write lands on the second
    void write(uint32_t address, uint32_t value)
    {
        check_address(address);
        count_call();
        writes++;
        top->psel = 1;
        top->pwrite = 1;
        top->penable = 0;
        top->paddr = address;
        top->pwdata = value;
        top->eval();
        edges(1);
        top->penable = 1;
        top->eval();
        edges(1);
        idle_bus();
    }

    uint32_t read(uint32_t address)
    {
        check_address(address);
        count_call();
        reads++;
        top->psel = 1;
        top->pwrite = 0;
        top->penable = 0;
        top->paddr = address;
        top->eval();
        edges(1);
        top->penable = 1;
        top->eval();
        uint32_t value = top->prdata;
        edges(1);
        idle_bus();
        return value;
    }

    void wait(uint32_t reference_cycles)
    {
        count_call();
        waits++;
        waited += reference_cycles;
        edges(reference_cycles);
    }

    // tracker of BAND entry and the flag's rise, from the model's own signals
    void arm_tracker()
    {
        seen_start = false;
        band_entry = -1;
        lock_rise = -1;
        any_lock = false;
    }

    long lock_cycles() const { return band_entry >= 0 && lock_rise >= 0 ? lock_rise - band_entry : -1; }
    long since_band_entry() const { return band_entry >= 0 ? cycles - band_entry : -1; }

    void begin_case(long budget)
    {
        case_cycles = 0;
        case_budget = budget;
        reads = 0;
        writes = 0;
        waits = 0;
        waited = 0;
    }

    Vsadring_bringup_top &model() { return *top; }
    long accesses() const { return reads + writes + waits; }
    long total_cycles() const { return cycles; }
    long read_count() const { return reads; }
    long case_cycles_now() const { return case_cycles; }
    long waited_cycles() const { return waited; }
    bool lock_seen() const { return any_lock; }

    void idle_bus()
    {
        top->psel = 0;
        top->penable = 0;
        top->pwrite = 0;
        top->eval();
    }

private:

    // a library that loops on zero-cycle waits would never reach the cycle budget
    void count_call()
    {
        if (reads + writes + waits >= CASE_CALLS) throw CaseOverrun("case ran past its budget of bus calls");
    }

    void check_address(uint32_t address)
    {
        if (address > 0xFF || (address & 3) != 0) throw CaseOverrun(format("bus access at 0x%x", address));
    }

    void next_slot()
    {
        if (context.gotFinish()) throw SimulationBroken("the model called $finish");
        if (!top->eventsPending()) throw SimulationBroken("no events pending");
        context.time(top->nextTimeSlot());
        top->eval();
        after_eval();
    }

    void advance_ps(double picoseconds)
    {
        uint64_t target = context.time() + static_cast<uint64_t>(std::llround(picoseconds * ticks_per_ps));
        while (top->eventsPending() && top->nextTimeSlot() <= target) next_slot();
        if (!top->eventsPending()) throw SimulationBroken("no events pending");
        context.time(target);
        top->eval();
        after_eval();
    }

    void after_eval()
    {
        bool ckl = top->ckl;
        if (ckl && !last_ckl) {
            cycles++;
            case_cycles++;
            if (top->state == 0) seen_start = true;
            else if (seen_start && band_entry < 0) band_entry = cycles;
            if (top->lock) {
                any_lock = true;
                if (band_entry >= 0 && lock_rise < 0) lock_rise = cycles;
            }
        }
        last_ckl = ckl;
    }

    VerilatedContext context;
    std::unique_ptr<Vsadring_bringup_top> top;
    uint64_t ticks_per_ps = 0;
    bool last_ckl = false;
    long cycles = 0;
    long case_cycles = 0;
    long case_budget = CASE_BUDGET;
    long reads = 0;
    long writes = 0;
    long waits = 0;
    long waited = 0;
    bool seen_start = false;
    long band_entry = -1;
    long lock_rise = -1;
    bool any_lock = false;
};

uint32_t bus_read(void *user, uint32_t address) { return static_cast<Harness *>(user)->read(address); }
void bus_write(void *user, uint32_t address, uint32_t value) { static_cast<Harness *>(user)->write(address, value); }
void bus_wait(void *user, uint32_t reference_cycles) { static_cast<Harness *>(user)->wait(reference_cycles); }

sadring device_of(Harness &harness)
{
    sadring device;
    device.read32 = bus_read;
    device.write32 = bus_write;
    device.wait = bus_wait;
    device.user = &harness;
    device.base = 0;
    return device;
}

// The flag must stand in the model and hold for 100 cycles, with FB's mean period
// equal to REF's and N CKOUT edges to every FB edge.
Outcome check_lock(Harness &harness, unsigned ratio)
{
    Vsadring_bringup_top &model = harness.model();
    bool flag_at_report = model.lock;
    long low_cycles = 0;
    double worst_ps = 0.0;

    int fb_start = model.fb_edges;
    double fb_start_ps = model.fb_last_ps;
    int ckout_start = model.ckout_edges;
    for (long k = 0; k < HOLD_CYCLES; k++) {
        harness.edges(1);
        if (!model.lock) low_cycles++;
        if (k >= HOLD_CYCLES - 20) worst_ps = std::fmax(worst_ps, std::fabs(model.error_ps));
    }
    int fb_count = model.fb_edges - fb_start;
    int ckout_count = model.ckout_edges - ckout_start;
    double period_ps = fb_count > 0 ? (model.fb_last_ps - fb_start_ps) / fb_count : 0.0;
    long expected_ckout = static_cast<long>(ratio) * fb_count;

    bool pass = flag_at_report && low_cycles == 0 && worst_ps <= LOCK_WINDOW_PS
             && std::labs(fb_count - HOLD_CYCLES) <= 1 && std::fabs(period_ps - REF_PERIOD_PS) <= 1.0
             && std::labs(ckout_count - expected_ckout) <= 1;
    return {pass, format("model flag %d, low for %ld of %ld cycles, last 20 within %.1f ps, FB period %.2f ps "
                         "over %d edges, CKOUT %d edges for %ld",
                         flag_at_report, low_cycles, HOLD_CYCLES, worst_ps, period_ps, fb_count, ckout_count,
                         expected_ckout)};
}

class Bench {
public:
    Bench() : device(device_of(harness)) {}

    int run()
    {
        run_case("start_n4_fast_ring", [&] { return start(4, 1.08, 1.3); });
        run_case("start_n8_slow_ring", [&] { return start(8, 0.92, 0.7); });
        for (unsigned ratio = 4; ratio <= 8; ratio++)
            run_case(format("start_n%u", ratio).c_str(), [&] { return start(ratio, 1.0, 1.0); });
        run_case("loss_of_lock_n8", [&] { return loss_of_lock(); });
        run_case("ratio_change_8_to_5", [&] { return ratio_change(5); });
        run_case("enable_off_on_n5", [&] { return enable_off_on(5); });
        run_case("ratio_3_refused_in_lock", [&] { return refused_in_lock(3); });
        run_case("ratio_9_refused_at_start", [&] { return refused_at_start(9); });
        run_case("manual_band5_code140", [&] { return manual(5, 140); });
        run_case("cannot_lock_n8_slow_ring", [&] { return cannot_lock(8, SADRING_LOCK_CYCLES); });
        run_case("cannot_lock_n8_long_bound", [&] { return cannot_lock(8, 3000); });
        run_case("bad_input", [&] { return bad_input(); });
        run_case("unlock_ref_minus100ps_n8", [&] { return unlock_reference_step(100.0); });
        run_case("start_clears_unlock_n8", [&] { return start_clears_unlock(100.0); });
        run_case("loss_limit_0_refused", [&] { return refused_setting(); });
        run_case("bias_wait_floor_minus_1_refused", [&] { return refused_bias_wait(); });
        run_case("fb_stopped_in_lock_n8", [&] { return fb_stopped(); });
        run_case("loss_limit_1_n8", [&] { return start_with(8, 1, 16); });
        run_case("lock_run_1_n8", [&] { return start_with(8, 8, 1); });

        if (completed + overruns != expected_cases) {
            std::printf("cases run %d of %d\n", completed + overruns, expected_cases);
            failures++;
        }
        std::printf("reference_cycles = %ld\n", harness.total_cycles());
        std::printf("failures = %d\n", failures);
        std::printf("cases = %d\n", completed + overruns);
        return 0;
    }

private:
    static constexpr int expected_cases = 23;

    template <typename Body>
    void run_case(const char *name, Body body)
    {
        harness.begin_case(CASE_BUDGET);
        result_text = "-";
        try {
            Outcome outcome = body();
            completed++;
            if (!outcome.pass) failures++;
            std::printf("case %-26s %-20s %s  %s\n", name, result_text.c_str(), outcome.pass ? "PASS" : "FAIL",
                        outcome.text.c_str());
        } catch (const CaseOverrun &overrun) {
            harness.idle_bus();
            overruns++;
            failures++;
            std::printf("case %-26s %-20s FAIL  did not complete: %s\n", name, "-", overrun.what());
        }
        std::fflush(stdout);
    }

    sadring_result call(sadring_result result)
    {
        result_text = sadring_result_name(result);
        return result;
    }

    // the ring's frequency and gain per code scaled from the typical fit
    Outcome start(unsigned ratio, double ring_scale, double ring_gain)
    {
        sadring_config config;
        harness.reset(ring_scale, ring_gain);
        sadring_defaults(&config, ratio);
        harness.arm_tracker();
        sadring_result result = call(sadring_start(&device, &config));
        long lock_cycles = harness.lock_cycles();
        Outcome hold = check_lock(harness, ratio);
        bool pass = result == SADRING_LOCKED && hold.pass && lock_cycles >= 0 && lock_cycles <= SPEC_LOCK_CYCLES;
        return {pass, format("ring scale %.2f, gain %.2f, lock %ld cycles after BAND entry, %s", ring_scale, ring_gain,
                             lock_cycles, hold.text.c_str())};
    }

    // REF delayed by 1000 ps in lock: saturated readings, loss, relock through TRACK
    Outcome loss_of_lock()
    {
        Vsadring_bringup_top &model = harness.model();
        model.ref_advance_ps = model.ref_advance_ps - 1000.0;
        harness.edges(40);
        sadring_result seen = call(sadring_check(&device, nullptr));
        sadring_result relock = sadring_wait_lock(&device, SADRING_LOCK_CYCLES);
        sadring_result still = sadring_check(&device, nullptr);
        sadring_clear_loss(&device);
        sadring_result cleared = sadring_check(&device, nullptr);
        Outcome hold = check_lock(harness, 8);
        bool pass = seen == SADRING_LOSS_OF_LOCK && relock == SADRING_LOCKED && still == SADRING_LOSS_OF_LOCK
                 && cleared == SADRING_LOCKED && hold.pass;
        return {pass, format("after relock %s, after clearing %s, %s", sadring_result_name(still),
                             sadring_result_name(cleared), hold.text.c_str())};
    }

    Outcome ratio_change(unsigned ratio)
    {
        harness.arm_tracker();
        bool flag_before = harness.model().lock;
        sadring_result result = call(sadring_set_ratio(&device, ratio, SADRING_LOCK_CYCLES));
        long lock_cycles = harness.lock_cycles();
        Outcome hold = check_lock(harness, ratio);
        bool pass = flag_before && result == SADRING_LOCKED && hold.pass && lock_cycles >= 0
                 && lock_cycles <= SPEC_LOCK_CYCLES;
        return {pass, format("relock %ld cycles after BAND entry, %s", lock_cycles, hold.text.c_str())};
    }

    Outcome enable_off_on(unsigned ratio)
    {
        Vsadring_bringup_top &model = harness.model();
        sadring_config config;
        sadring_result stopped = sadring_stop(&device);
        harness.edges(4);
        uint32_t fb_start = model.fb_edges;
        harness.edges(50);
        bool off = !model.lock && model.state == 0 && !model.ldo_en && model.fb_edges == fb_start;

        sadring_defaults(&config, ratio);
        harness.arm_tracker();
        sadring_result result = call(sadring_start(&device, &config));
        long lock_cycles = harness.lock_cycles();
        Outcome hold = check_lock(harness, ratio);
        bool pass = stopped == SADRING_OK && off && result == SADRING_LOCKED && hold.pass && lock_cycles >= 0
                 && lock_cycles <= SPEC_LOCK_CYCLES;
        return {pass, format("stop %s, off %d, lock %ld cycles after BAND entry, %s", sadring_result_name(stopped),
                             off, lock_cycles, hold.text.c_str())};
    }

    // the loop must be off with the error in STATUS, read here past the library
    Outcome refused_common(sadring_result result)
    {
        Vsadring_bringup_top &model = harness.model();
        harness.edges(4);
        uint32_t fb_start = model.fb_edges;
        harness.edges(50);
        bool off = !model.lock && model.state == 0 && !model.ldo_en && model.fb_edges == fb_start;
        uint32_t status = harness.read(SADRING_STATUS);
        uint32_t control = harness.read(SADRING_CTRL);
        bool pass = result == SADRING_RATIO_REFUSED && off && (status & SADRING_STATUS_RATIO_ERROR)
                 && !(control & SADRING_CTRL_ENABLE);
        return {pass, format("off %d, STATUS 0x%08x, CTRL 0x%08x", off, status, control)};
    }

    Outcome refused_in_lock(unsigned ratio)
    {
        bool flag_before = harness.model().lock;
        sadring_result result = call(sadring_set_ratio(&device, ratio, SADRING_LOCK_CYCLES));
        Outcome outcome = refused_common(result);
        outcome.pass = outcome.pass && flag_before;
        return outcome;
    }

    Outcome refused_at_start(unsigned ratio)
    {
        sadring_config config;
        harness.reset(1.0);
        sadring_defaults(&config, ratio);
        return refused_common(call(sadring_start(&device, &config)));
    }

    // open loop: the logic holds the band and code in START and the ring runs
    Outcome manual(unsigned band, unsigned code)
    {
        Vsadring_bringup_top &model = harness.model();
        sadring_config config;
        sadring_status status;
        sadring_defaults(&config, 8);
        config.manual = 1;
        config.manual_band = band;
        config.manual_code = code;
        sadring_result result = call(sadring_start(&device, &config));
        int ckout_start = model.ckout_edges;
        harness.edges(50);
        int ckout_count = model.ckout_edges - ckout_start;
        sadring_result check = sadring_check(&device, &status);
        sadring_result stopped = sadring_stop(&device);
        bool pass = result == SADRING_OK && check == SADRING_NOT_LOCKED && status.state == SADRING_STATE_START
                 && status.band == band && (status.code >> 4) == code && ckout_count > 0 && !model.lock
                 && stopped == SADRING_OK;
        return {pass, format("band %u, code %u, ring at %.3f GHz, stop %s", status.band, status.code >> 4,
                             ckout_count / (50 * REF_PERIOD_PS * 1.0e-3), sadring_result_name(stopped))};
    }

    // A failure within the bound, and never a lock. With the default bound the wait
    // ends first; with a long one the logic gives up its band searches first.
    Outcome cannot_lock(unsigned ratio, unsigned lock_cycles)
    {
        sadring_config config;
        sadring_status status;
        harness.reset(SLOW_RING);
        sadring_defaults(&config, ratio);
        config.lock_cycles = lock_cycles;
        harness.arm_tracker();
        sadring_result result = call(sadring_start(&device, &config));
        long elapsed = harness.since_band_entry();
        long waited = harness.waited_cycles();
        long reads = harness.read_count();
        long allowed = (config.bias_wait + config.ldo_wait) * 16 + 3 + 16 + config.lock_cycles;
        long allowed_reads = allowed / SADRING_POLL_CYCLES + 20;
        sadring_check(&device, &status);
        bool pass = (result == SADRING_CALIBRATION_FAILED || result == SADRING_TIMEOUT) && !harness.lock_seen()
                 && waited <= allowed && reads <= allowed_reads;
        harness.model().ring_scale = 1.0;
        return {pass, format("ring scale %.2f, %ld of %ld cycles waited, %ld of %ld reads, returned %ld cycles after "
                             "BAND entry, band searches %u, state %u",
                             SLOW_RING, waited, allowed, reads, allowed_reads, elapsed, status.band_searches,
                             status.state)};
    }

    // REF 100 ps earlier in lock: the flag falls for a few readings and comes back
    // without leaving LOCK, so only UNLOCK records it, and the library must report it
    Outcome unlock_reference_step(double advance_ps)
    {
        Vsadring_bringup_top &model = harness.model();
        sadring_config config;
        sadring_status before;
        sadring_status seen_status;
        harness.reset(1.0);
        sadring_defaults(&config, 8);
        sadring_result started = sadring_start(&device, &config);
        Outcome settled = check_lock(harness, 8);
        sadring_result quiet = sadring_check(&device, &before);

        model.ref_advance_ps = model.ref_advance_ps + advance_ps;
        long low_cycles = 0;
        for (long k = 0; k < 40; k++) {
            harness.edges(1);
            if (!model.lock) low_cycles++;
        }
        sadring_result seen = call(sadring_check(&device, &seen_status));
        sadring_result relock = sadring_wait_lock(&device, SADRING_LOCK_CYCLES);
        sadring_result still = sadring_check(&device, nullptr);
        sadring_clear_loss(&device);
        sadring_result cleared = sadring_check(&device, nullptr);
        Outcome hold = check_lock(harness, 8);
        bool pass = started == SADRING_LOCKED && settled.pass && quiet == SADRING_LOCKED && !before.unlock
                 && low_cycles > 0 && seen == SADRING_LOSS_OF_LOCK && seen_status.unlock && !seen_status.loss
                 && seen_status.state == SADRING_STATE_LOCK && relock == SADRING_LOCKED && still == SADRING_LOSS_OF_LOCK
                 && cleared == SADRING_LOCKED && hold.pass;
        return {pass, format("before the step %s, flag low %ld of 40 cycles, unlock %d, loss %d, state %u, after relock %s, "
                             "after clearing %s, %s",
                             sadring_result_name(quiet), low_cycles, seen_status.unlock, seen_status.loss,
                             seen_status.state, sadring_result_name(still), sadring_result_name(cleared),
                             hold.text.c_str())};
    }

    // a second start on a running loop clears UNLOCK, and its own writes set nothing
    Outcome start_clears_unlock(double advance_ps)
    {
        Vsadring_bringup_top &model = harness.model();
        sadring_config config;
        sadring_status status;
        model.ref_advance_ps = model.ref_advance_ps + advance_ps;
        harness.edges(40);
        sadring_result seen = sadring_check(&device, &status);
        sadring_defaults(&config, 8);
        harness.arm_tracker();
        sadring_result result = call(sadring_start(&device, &config));
        long lock_cycles = harness.lock_cycles();
        Outcome hold = check_lock(harness, 8);
        sadring_result after = sadring_check(&device, nullptr);
        bool pass = seen == SADRING_LOSS_OF_LOCK && status.unlock && result == SADRING_LOCKED && hold.pass
                 && after == SADRING_LOCKED && lock_cycles >= 0 && lock_cycles <= SPEC_LOCK_CYCLES;
        return {pass, format("before the start %s (unlock %d), after it %s, lock %ld cycles after BAND entry, %s",
                             sadring_result_name(seen), status.unlock, sadring_result_name(after), lock_cycles,
                             hold.text.c_str())};
    }

    // LOSS_LIMIT 0 refused with no bus access, so the loop stays locked
    Outcome refused_setting()
    {
        sadring_config config;
        sadring_defaults(&config, 8);
        config.loss_limit = 0;
        bool flag_before = harness.model().lock;
        sadring_result result = call(sadring_start(&device, &config));
        long accesses = harness.accesses();
        Outcome hold = check_lock(harness, 8);
        bool pass = flag_before && result == SADRING_LOSS_LIMIT_REFUSED && accesses == 0 && hold.pass;
        return {pass, format("%ld bus accesses or waits, %s", accesses, hold.text.c_str())};
    }

    // BIAS_WAIT one step below the floor refused with no bus access, so the loop stays locked
    Outcome refused_bias_wait()
    {
        sadring_config config;
        sadring_defaults(&config, 8);
        config.bias_wait = SADRING_BIAS_WAIT_MIN - 1;
        bool flag_before = harness.model().lock;
        sadring_result result = call(sadring_start(&device, &config));
        long accesses = harness.accesses();
        Outcome hold = check_lock(harness, 8);
        bool pass = flag_before && result == SADRING_BIAS_WAIT_REFUSED && accesses == 0 && hold.pass;
        return {pass, format("BIAS_WAIT %u against the floor %u, returned %s, %ld bus accesses or waits, %s",
                             config.bias_wait, SADRING_BIAS_WAIT_MIN, sadring_result_name(result), accesses,
                             hold.text.c_str())};
    }

    // FB stopped in lock: within the loss count the flag falls, UNLOCK is set, and
    // the library reports the loss
    Outcome fb_stopped()
    {
        Vsadring_bringup_top &model = harness.model();
        sadring_config config;
        sadring_status before;
        sadring_status seen_status;
        harness.reset(1.0);
        sadring_defaults(&config, 8);
        sadring_result started = sadring_start(&device, &config);
        Outcome settled = check_lock(harness, 8);
        sadring_result quiet = sadring_check(&device, &before);
        model.fb_stopped = 1;
        long flag_cycles = 0;
        while (model.lock && flag_cycles < 100) {
            harness.edges(1);
            flag_cycles++;
        }
        // UNLOCK is set at the edge after the flag's fall
        harness.edges(2);
        sadring_result seen = call(sadring_check(&device, &seen_status));
        model.fb_stopped = 0;
        bool pass = started == SADRING_LOCKED && settled.pass && quiet == SADRING_LOCKED && !before.unlock
                 && flag_cycles <= (long)config.loss_limit + 4 && seen == SADRING_LOSS_OF_LOCK && seen_status.unlock
                 && !seen_status.locked;
        return {pass, format("before the stop %s, flag fell after %ld cycles (loss limit %u), then %s, unlock %d, "
                             "flag %d, state %u",
                             sadring_result_name(quiet), flag_cycles, config.loss_limit, sadring_result_name(seen),
                             seen_status.unlock, seen_status.locked, seen_status.state)};
    }

    // the least LOSS_LIMIT and LOCK_RUN that the library accepts lock from reset
    Outcome start_with(unsigned ratio, unsigned loss_limit, unsigned lock_run)
    {
        sadring_config config;
        harness.reset(1.0);
        sadring_defaults(&config, ratio);
        config.loss_limit = loss_limit;
        config.lock_run = lock_run;
        harness.arm_tracker();
        sadring_result result = call(sadring_start(&device, &config));
        long lock_cycles = harness.lock_cycles();
        Outcome hold = check_lock(harness, ratio);
        sadring_result after = sadring_check(&device, nullptr);
        bool pass = result == SADRING_LOCKED && hold.pass && after == SADRING_LOCKED && lock_cycles >= 0
                 && lock_cycles <= SPEC_LOCK_CYCLES;
        return {pass, format("loss limit %u, lock run %u, lock %ld cycles after BAND entry, then %s, %s", loss_limit,
                             lock_run, lock_cycles, sadring_result_name(after), hold.text.c_str())};
    }

    // every call refused before any bus access or wait
    Outcome bad_input()
    {
        sadring_config config;
        sadring_config manual_band;
        sadring_config manual_code;
        sadring_defaults(&config, 8);
        manual_band = config;
        manual_band.manual = 1;
        manual_band.manual_band = 8;
        manual_code = config;
        manual_code.manual = 1;
        manual_code.manual_code = 256;
        sadring no_read = device;
        no_read.read32 = nullptr;
        sadring no_write = device;
        no_write.write32 = nullptr;
        sadring no_wait = device;
        no_wait.wait = nullptr;

        int wrong = 0;
        wrong += call(sadring_start(nullptr, &config)) != SADRING_BAD_ARGUMENT;
        wrong += sadring_start(&no_read, &config) != SADRING_BAD_ARGUMENT;
        wrong += sadring_start(&no_write, &config) != SADRING_BAD_ARGUMENT;
        wrong += sadring_start(&no_wait, &config) != SADRING_BAD_ARGUMENT;
        wrong += sadring_start(&device, nullptr) != SADRING_BAD_ARGUMENT;
        wrong += sadring_start(&device, &manual_band) != SADRING_BAD_ARGUMENT;
        wrong += sadring_start(&device, &manual_code) != SADRING_BAD_ARGUMENT;
        wrong += sadring_wait_lock(&device, 0) != SADRING_BAD_ARGUMENT;
        wrong += sadring_set_ratio(nullptr, 5, SADRING_LOCK_CYCLES) != SADRING_BAD_ARGUMENT;
        wrong += sadring_stop(&no_write) != SADRING_BAD_ARGUMENT;
        bool pass = wrong == 0 && harness.accesses() == 0 && harness.case_cycles_now() == 0;
        return {pass, format("%d of 10 calls not refused, %ld bus accesses or waits", wrong, harness.accesses())};
    }

    Harness harness;
    sadring device;
    std::string result_text;
    int failures = 0;
    int completed = 0;
    int overruns = 0;
};

}  // namespace

int main(int argc, char **argv)
{
    Verilated::commandArgs(argc, argv);
    try {
        Bench bench;
        return bench.run();
    } catch (const SimulationBroken &broken) {
        std::printf("simulation broke: %s\n", broken.what());
        return 2;
    }
}
