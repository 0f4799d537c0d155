/* Unit tests of the bring-up library against a fake register file */
#include "sadring.h"

#include <stdio.h>
#include <string.h>

#define LOG_SIZE 64

struct fake {
    /* registers */
    uint32_t control;
    uint32_t timing;
    uint32_t guard;
    uint32_t gain;
    uint32_t identity;
    int ratio_error;
    int loss;
    int unlock;

    /* behaviour: cycles after enable to leave START, then to the flag; -1 for never */
    long start_cycles;
    long lock_cycles;
    long fail_cycles;
    int lock_state_without_flag;
    int ignore_writes;

    /* record */
    long cycle;
    long enabled_at;
    int reads;
    int writes;
    int waits;
    long waited;
    int status_reads;
    int enable_writes;
    uint32_t log_address[LOG_SIZE];
    uint32_t log_value[LOG_SIZE];
};

static int failures;

#define CHECK(condition) check((condition), #condition, __LINE__)

static void check(int condition, const char *text, int line)
{
    if (!condition) {
        printf("FAIL line %d: %s\n", line, text);
        failures++;
    }
}

static void fake_init(struct fake *fake)
{
    memset(fake, 0, sizeof *fake);
    fake->identity = SADRING_IDENTITY;
    fake->control = 8u << SADRING_CTRL_RATIO_SHIFT;
    fake->start_cycles = 100 * 16 + 8 * 16 + 3;
    fake->lock_cycles = 120;
    fake->fail_cycles = -1;
    fake->enabled_at = 0;
}

static uint32_t fake_status(const struct fake *fake)
{
    uint32_t word = 0;
    long since;

    if (fake->ratio_error) word |= SADRING_STATUS_RATIO_ERROR;
    if (fake->loss) word |= SADRING_STATUS_LOSS;
    if (fake->unlock) word |= SADRING_STATUS_UNLOCK;
    if (!(fake->control & SADRING_CTRL_ENABLE)) return word;

    since = fake->cycle - fake->enabled_at;
    if (fake->start_cycles < 0 || since < fake->start_cycles) return word;
    since -= fake->start_cycles;
    if (fake->fail_cycles >= 0 && since >= fake->fail_cycles) return word | SADRING_STATUS_CALIBRATION;
    if (fake->lock_cycles >= 0 && since >= fake->lock_cycles)
        return word | SADRING_STATE_LOCK | SADRING_STATUS_LOCK;
    if (fake->lock_state_without_flag) return word | SADRING_STATE_LOCK;
    return word | SADRING_STATE_BAND;
}

static uint32_t fake_read(void *user, uint32_t address)
{
    struct fake *fake = (struct fake *)user;

    fake->reads++;
    switch (address) {
    case SADRING_CTRL: return fake->control;
    case SADRING_STATUS: fake->status_reads++; return fake_status(fake);
    case SADRING_TIMING: return fake->timing;
    case SADRING_GUARD: return fake->guard;
    case SADRING_GAIN: return fake->gain | 0x3Cu << 24;
    case SADRING_ID: return fake->identity;
    default: return 0;
    }
}

/* the logic's rules for CTRL and the sticky loss and unlock bits */
static void fake_write(void *user, uint32_t address, uint32_t value)
{
    struct fake *fake = (struct fake *)user;
    unsigned ratio = value >> SADRING_CTRL_RATIO_SHIFT & 15u;

    if (fake->writes < LOG_SIZE) {
        fake->log_address[fake->writes] = address;
        fake->log_value[fake->writes] = value;
    }
    fake->writes++;
    if (fake->ignore_writes) return;
    switch (address) {
    case SADRING_CTRL:
        if (value & SADRING_CTRL_ENABLE) fake->enable_writes++;
        if (ratio < 4 || ratio > 8) {
            fake->ratio_error = 1;
            fake->control &= ~SADRING_CTRL_ENABLE;
        } else {
            fake->ratio_error = 0;
            if ((value & SADRING_CTRL_ENABLE) && !(fake->control & SADRING_CTRL_ENABLE)) fake->enabled_at = fake->cycle;
            fake->control = value & ~SADRING_CTRL_RESTART;
        }
        break;
    case SADRING_STATUS:
        if (value & SADRING_STATUS_LOSS) fake->loss = 0;
        if (value & SADRING_STATUS_UNLOCK) fake->unlock = 0;
        break;
    case SADRING_TIMING: fake->timing = value & 0x1FFFFFFu; break;
    case SADRING_GUARD: fake->guard = value & 0xFFFFFFu; break;
    case SADRING_GAIN: fake->gain = value & 0xFFFFFFu; break;
    default: break;
    }
}

static void fake_wait(void *user, uint32_t reference_cycles)
{
    struct fake *fake = (struct fake *)user;

    fake->waits++;
    fake->waited += reference_cycles;
    fake->cycle += reference_cycles;
}

static struct sadring device_of(struct fake *fake)
{
    struct sadring device;

    device.read32 = fake_read;
    device.write32 = fake_write;
    device.wait = fake_wait;
    device.user = fake;
    device.base = 0;
    return device;
}

static int accesses(const struct fake *fake)
{
    return fake->reads + fake->writes + fake->waits;
}

static void test_start_and_lock(void)
{
    struct fake fake;
    struct sadring device;
    struct sadring_config config;
    int k;
    int enable_at = -1;
    int timing_at = -1;

    fake_init(&fake);
    device = device_of(&fake);
    sadring_defaults(&config, 6);
    CHECK(sadring_start(&device, &config) == SADRING_LOCKED);
    CHECK((fake.control >> SADRING_CTRL_RATIO_SHIFT & 15u) == 6);
    CHECK(fake.timing == (100u | 8u << 8 | 1u << 16 | 16u << 20));
    CHECK(fake.guard == (12u | 8u << 8 | 4u << 12 | 30u << 16));
    CHECK(fake.gain == (42u | 32u << 8 | 21u << 16));
    CHECK(fake.enable_writes == 1);

    /* ratio first with the loop off, then the waits, then the enable */
    CHECK(fake.log_address[0] == SADRING_CTRL && fake.log_value[0] == 6u << SADRING_CTRL_RATIO_SHIFT);
    for (k = 0; k < fake.writes && k < LOG_SIZE; k++) {
        if (fake.log_address[k] == SADRING_TIMING && timing_at < 0) timing_at = k;
        if (fake.log_address[k] == SADRING_CTRL && (fake.log_value[k] & SADRING_CTRL_ENABLE)) enable_at = k;
    }
    CHECK(timing_at > 0 && enable_at > timing_at);

    /* the flag came 120 cycles after START, so no earlier report */
    CHECK(fake.cycle - fake.enabled_at >= fake.start_cycles + 120);
    CHECK(fake.cycle - fake.enabled_at < fake.start_cycles + 120 + 2 * (long)SADRING_POLL_CYCLES + 16);
}

static void test_refused_ratio(void)
{
    static const unsigned ratios[] = {3, 9, 0, 15, 16, 20, 100};
    struct fake fake;
    struct sadring device;
    struct sadring_config config;
    unsigned k;

    for (k = 0; k < sizeof ratios / sizeof ratios[0]; k++) {
        fake_init(&fake);
        device = device_of(&fake);
        sadring_defaults(&config, ratios[k]);
        CHECK(sadring_start(&device, &config) == SADRING_RATIO_REFUSED);
        CHECK(fake.enable_writes == 0);
        CHECK(fake.ratio_error == 1);
        CHECK(!(fake.control & SADRING_CTRL_ENABLE));
        CHECK(fake.waits == 0);
    }

    /* a running loop given a refused ratio is left off */
    fake_init(&fake);
    device = device_of(&fake);
    sadring_defaults(&config, 8);
    CHECK(sadring_start(&device, &config) == SADRING_LOCKED);
    fake.enable_writes = 0;
    CHECK(sadring_set_ratio(&device, 9, SADRING_LOCK_CYCLES) == SADRING_RATIO_REFUSED);
    CHECK(fake.enable_writes == 0);
    CHECK(!(fake.control & SADRING_CTRL_ENABLE));
    CHECK(sadring_check(&device, NULL) == SADRING_RATIO_REFUSED);
}

static void test_bad_arguments(void)
{
    struct fake fake;
    struct sadring device;
    struct sadring_config config;
    struct sadring_status status;

    fake_init(&fake);
    sadring_defaults(&config, 8);

    CHECK(sadring_start(NULL, &config) == SADRING_BAD_ARGUMENT);
    CHECK(sadring_wait_lock(NULL, 100) == SADRING_BAD_ARGUMENT);
    CHECK(sadring_set_ratio(NULL, 8, 100) == SADRING_BAD_ARGUMENT);
    CHECK(sadring_stop(NULL) == SADRING_BAD_ARGUMENT);
    CHECK(sadring_check(NULL, &status) == SADRING_BAD_ARGUMENT);
    CHECK(sadring_clear_loss(NULL) == SADRING_BAD_ARGUMENT);

    device = device_of(&fake);
    device.read32 = NULL;
    CHECK(sadring_start(&device, &config) == SADRING_BAD_ARGUMENT);
    device = device_of(&fake);
    device.write32 = NULL;
    CHECK(sadring_start(&device, &config) == SADRING_BAD_ARGUMENT);
    CHECK(sadring_stop(&device) == SADRING_BAD_ARGUMENT);
    device = device_of(&fake);
    device.wait = NULL;
    CHECK(sadring_start(&device, &config) == SADRING_BAD_ARGUMENT);
    CHECK(sadring_wait_lock(&device, 100) == SADRING_BAD_ARGUMENT);

    device = device_of(&fake);
    CHECK(sadring_start(&device, NULL) == SADRING_BAD_ARGUMENT);
    CHECK(sadring_wait_lock(&device, 0) == SADRING_BAD_ARGUMENT);
    CHECK(sadring_set_ratio(&device, 8, 0) == SADRING_BAD_ARGUMENT);

    config.manual = 1;
    config.manual_band = 8;
    CHECK(sadring_start(&device, &config) == SADRING_BAD_ARGUMENT);
    config.manual_band = 7;
    config.manual_code = 256;
    CHECK(sadring_start(&device, &config) == SADRING_BAD_ARGUMENT);
    sadring_defaults(&config, 8);
    config.lock_run = 0;
    CHECK(sadring_start(&device, &config) == SADRING_BAD_ARGUMENT);
    sadring_defaults(&config, 8);
    config.kp = 256;
    CHECK(sadring_start(&device, &config) == SADRING_BAD_ARGUMENT);

    CHECK(accesses(&fake) == 0);
}

static void test_lock_only_from_status(void)
{
    struct fake fake;
    struct sadring device;
    struct sadring_status status;

    /* LOCK state without the flag is not a lock */
    fake_init(&fake);
    device = device_of(&fake);
    fake.control |= SADRING_CTRL_ENABLE;
    fake.start_cycles = 0;
    fake.lock_cycles = -1;
    fake.lock_state_without_flag = 1;
    CHECK(sadring_wait_lock(&device, 40) == SADRING_TIMEOUT);
    CHECK(sadring_check(&device, &status) == SADRING_NOT_LOCKED);
    CHECK(status.state == SADRING_STATE_LOCK && !status.locked);

    /* the flag at cycle 37 is seen at the first read after it */
    fake_init(&fake);
    device = device_of(&fake);
    fake.control |= SADRING_CTRL_ENABLE;
    fake.start_cycles = 0;
    fake.lock_cycles = 37;
    CHECK(sadring_wait_lock(&device, 100) == SADRING_LOCKED);
    CHECK(fake.waited == 40);
    CHECK(sadring_check(&device, &status) == SADRING_LOCKED);
    CHECK(status.locked && status.state == SADRING_STATE_LOCK);

    /* the sticky loss outranks the flag until it is cleared */
    fake.loss = 1;
    CHECK(sadring_check(&device, NULL) == SADRING_LOSS_OF_LOCK);
    CHECK(sadring_clear_loss(&device) == SADRING_OK);
    CHECK(sadring_check(&device, NULL) == SADRING_LOCKED);
}

static void test_timeout_bound(void)
{
    static const unsigned bounds[] = {150, 7, 1, SADRING_LOCK_CYCLES};
    struct fake fake;
    struct sadring device;
    struct sadring_config config;
    unsigned k;
    long before;

    for (k = 0; k < sizeof bounds / sizeof bounds[0]; k++) {
        fake_init(&fake);
        device = device_of(&fake);
        fake.control |= SADRING_CTRL_ENABLE;
        fake.start_cycles = 0;
        fake.lock_cycles = -1;
        CHECK(sadring_wait_lock(&device, bounds[k]) == SADRING_TIMEOUT);
        CHECK(fake.waited == (long)bounds[k]);
        CHECK(fake.waits == (int)((bounds[k] + SADRING_POLL_CYCLES - 1) / SADRING_POLL_CYCLES));
        CHECK(fake.status_reads == fake.waits + 1);
    }

    /* whole start-up: the lock wait alone takes exactly the bound */
    fake_init(&fake);
    device = device_of(&fake);
    fake.lock_cycles = -1;
    sadring_defaults(&config, 4);
    config.lock_cycles = 210;
    before = 100 * 16 + 1 + 8 * 16 + 2;
    CHECK(sadring_start(&device, &config) == SADRING_TIMEOUT);
    CHECK(fake.waited == before + 210);
}

static void test_failures(void)
{
    struct fake fake;
    struct sadring device;
    struct sadring_config config;

    /* calibration failure ends the wait at once */
    fake_init(&fake);
    device = device_of(&fake);
    fake.lock_cycles = -1;
    fake.fail_cycles = 90;
    sadring_defaults(&config, 8);
    CHECK(sadring_start(&device, &config) == SADRING_CALIBRATION_FAILED);
    CHECK(fake.waited < 100 * 16 + 8 * 16 + 3 + 90 + 2 * (long)SADRING_POLL_CYCLES + 16);

    /* a loop that never leaves START */
    fake_init(&fake);
    device = device_of(&fake);
    fake.start_cycles = -1;
    CHECK(sadring_start(&device, &config) == SADRING_START_STUCK);

    /* no device at the address */
    fake_init(&fake);
    device = device_of(&fake);
    fake.identity = 0;
    CHECK(sadring_start(&device, &config) == SADRING_NO_DEVICE);
    CHECK(fake.writes == 0);
}

static void test_ratio_change_and_stop(void)
{
    struct fake fake;
    struct sadring device;
    struct sadring_config config;

    fake_init(&fake);
    device = device_of(&fake);
    sadring_defaults(&config, 8);
    CHECK(sadring_start(&device, &config) == SADRING_LOCKED);
    fake.enabled_at = fake.cycle;
    fake.start_cycles = 3;
    fake.lock_cycles = 60;
    CHECK(sadring_set_ratio(&device, 5, 200) == SADRING_LOCKED);
    CHECK((fake.control >> SADRING_CTRL_RATIO_SHIFT & 15u) == 5);
    CHECK(fake.control & SADRING_CTRL_ENABLE);

    CHECK(sadring_stop(&device) == SADRING_OK);
    CHECK(!(fake.control & SADRING_CTRL_ENABLE));
    CHECK((fake.control >> SADRING_CTRL_RATIO_SHIFT & 15u) == 5);

    /* a flag that stays up over a new ratio is the device's fault */
    fake_init(&fake);
    device = device_of(&fake);
    CHECK(sadring_start(&device, &config) == SADRING_LOCKED);
    CHECK(sadring_set_ratio(&device, 6, 200) == SADRING_DEVICE_ERROR);

    /* and so is one that stays up after the stop */
    fake_init(&fake);
    device = device_of(&fake);
    CHECK(sadring_start(&device, &config) == SADRING_LOCKED);
    fake.ignore_writes = 1;
    CHECK(sadring_stop(&device) == SADRING_DEVICE_ERROR);
}

/* a fall of the flag inside LOCK sets only UNLOCK, and it reports as a loss */
static void test_unlock(void)
{
    struct fake fake;
    struct sadring device;
    struct sadring_status status;

    fake_init(&fake);
    device = device_of(&fake);
    fake.control |= SADRING_CTRL_ENABLE;
    fake.start_cycles = 0;
    fake.lock_cycles = 0;
    CHECK(sadring_check(&device, &status) == SADRING_LOCKED);
    CHECK(!status.unlock && !status.loss);

    fake.unlock = 1;
    CHECK(sadring_check(&device, &status) == SADRING_LOSS_OF_LOCK);
    CHECK(status.unlock && !status.loss && status.locked && status.state == SADRING_STATE_LOCK);
    CHECK(sadring_clear_loss(&device) == SADRING_OK);
    CHECK(!fake.unlock);
    CHECK(sadring_check(&device, &status) == SADRING_LOCKED);

    /* one clear takes both bits */
    fake.loss = 1;
    fake.unlock = 1;
    CHECK(sadring_check(&device, &status) == SADRING_LOSS_OF_LOCK);
    CHECK(status.loss && status.unlock);
    CHECK(sadring_clear_loss(&device) == SADRING_OK);
    CHECK(!fake.loss && !fake.unlock);

    /* errors still outrank it */
    fake.unlock = 1;
    fake.ratio_error = 1;
    CHECK(sadring_check(&device, NULL) == SADRING_RATIO_REFUSED);
}

/* the start clears both sticky bits with the loop off, before the enable */
static void test_start_clears_sticky(void)
{
    struct fake fake;
    struct sadring device;
    struct sadring_config config;
    int k;
    int clear_at = -1;
    int enable_at = -1;

    fake_init(&fake);
    device = device_of(&fake);
    fake.loss = 1;
    fake.unlock = 1;
    sadring_defaults(&config, 7);
    CHECK(sadring_start(&device, &config) == SADRING_LOCKED);
    CHECK(!fake.loss && !fake.unlock);
    CHECK(sadring_check(&device, NULL) == SADRING_LOCKED);
    for (k = 0; k < fake.writes && k < LOG_SIZE; k++) {
        if (fake.log_address[k] == SADRING_STATUS && clear_at < 0) clear_at = k;
        if (fake.log_address[k] == SADRING_CTRL && (fake.log_value[k] & SADRING_CTRL_ENABLE) && enable_at < 0) enable_at = k;
    }
    CHECK(clear_at > 0 && enable_at > clear_at);
    CHECK(clear_at >= 0 && fake.log_value[clear_at] == (SADRING_STATUS_LOSS | SADRING_STATUS_UNLOCK));
}

/* LOSS_LIMIT 0 can never lock, and a BIAS_WAIT under the floor starts band search
 * on an unsettled regulator: both are refused before any bus access, so a running
 * loop keeps running; the other boundary values are accepted */
static void test_refused_settings(void)
{
    struct fake fake;
    struct sadring device;
    struct sadring_config config;
    int before;

    fake_init(&fake);
    device = device_of(&fake);
    sadring_defaults(&config, 8);
    config.loss_limit = 0;
    CHECK(sadring_start(&device, &config) == SADRING_LOSS_LIMIT_REFUSED);
    CHECK(accesses(&fake) == 0);

    /* a bad argument is named first */
    config.kp = 256;
    CHECK(sadring_start(&device, &config) == SADRING_BAD_ARGUMENT);
    CHECK(accesses(&fake) == 0);

    fake_init(&fake);
    device = device_of(&fake);
    sadring_defaults(&config, 8);
    CHECK(sadring_start(&device, &config) == SADRING_LOCKED);
    before = accesses(&fake);
    config.loss_limit = 0;
    CHECK(sadring_start(&device, &config) == SADRING_LOSS_LIMIT_REFUSED);
    CHECK(accesses(&fake) == before);
    CHECK(fake.control & SADRING_CTRL_ENABLE);
    CHECK(sadring_check(&device, NULL) == SADRING_LOCKED);

    /* LOSS_LIMIT 1 and LOCK_RUN 1 lock in the logic, so they go through */
    fake_init(&fake);
    device = device_of(&fake);
    sadring_defaults(&config, 8);
    config.loss_limit = 1;
    config.lock_run = 1;
    CHECK(sadring_start(&device, &config) == SADRING_LOCKED);
    CHECK((fake.guard >> 8 & 15u) == 1);
    CHECK((fake.timing >> 20 & 31u) == 1);

    /* BIAS_WAIT: the default lies above the floor, one step below it is
     * refused before any bus access, and the floor itself goes through */
    CHECK(SADRING_BIAS_WAIT_DEFAULT > SADRING_BIAS_WAIT_MIN);
    fake_init(&fake);
    device = device_of(&fake);
    sadring_defaults(&config, 8);
    CHECK(config.bias_wait == SADRING_BIAS_WAIT_DEFAULT);
    config.bias_wait = SADRING_BIAS_WAIT_MIN - 1;
    CHECK(sadring_start(&device, &config) == SADRING_BIAS_WAIT_REFUSED);
    CHECK(accesses(&fake) == 0);
    config.bias_wait = SADRING_BIAS_WAIT_MIN;
    fake.start_cycles = SADRING_BIAS_WAIT_MIN * 16 + 8 * 16 + 3;
    CHECK(sadring_start(&device, &config) == SADRING_LOCKED);
    CHECK((fake.timing & 255u) == SADRING_BIAS_WAIT_MIN);

    /* and so do zero LDO wait, guard, window, search limit and gross threshold */
    fake_init(&fake);
    device = device_of(&fake);
    sadring_defaults(&config, 8);
    fake.start_cycles = config.bias_wait * 16 + 3;
    config.ldo_wait = 0;
    config.lock_window = 0;
    config.guard = 0;
    config.search_limit = 0;
    config.lock_gross_ps = 0;
    CHECK(sadring_start(&device, &config) == SADRING_LOCKED);
    CHECK(fake.timing == (SADRING_BIAS_WAIT_DEFAULT | 16u << 20));
    CHECK(fake.guard == (8u << 8));
}

static void test_names(void)
{
    int k;
    int j;

    for (k = SADRING_OK; k <= SADRING_BIAS_WAIT_REFUSED; k++) {
        const char *name = sadring_result_name((enum sadring_result)k);
        CHECK(name != NULL && name[0] != '\0' && strcmp(name, "unknown result") != 0);
        for (j = SADRING_OK; j < k; j++) CHECK(strcmp(name, sadring_result_name((enum sadring_result)j)) != 0);
    }
    CHECK(strcmp(sadring_result_name((enum sadring_result)99), "unknown result") == 0);
}

int main(void)
{
    test_start_and_lock();
    test_refused_ratio();
    test_bad_arguments();
    test_lock_only_from_status();
    test_timeout_bound();
    test_failures();
    test_ratio_change_and_stop();
    test_unlock();
    test_start_clears_sticky();
    test_refused_settings();
    test_names();
    printf("sadring unit tests: %d failures\n", failures);
    return failures == 0 ? 0 : 1;
}
