/* sadring bring-up library */
#include "sadring.h"

#include <stddef.h>

#define RATIO_FIELD (0xFu << SADRING_CTRL_RATIO_SHIFT)
#define GAIN_FIELDS 0x00FFFFFFu
#define STATUS_ERRORS (SADRING_STATUS_CALIBRATION | SADRING_STATUS_RATIO_ERROR)
#define STATUS_STICKY (SADRING_STATUS_LOSS | SADRING_STATUS_UNLOCK)

/* The logic leaves START three cycles after its two waits; we allow a few polls more. */
#define START_SLACK 16u

static int usable(const struct sadring *device)
{
    return device != NULL && device->read32 != NULL && device->write32 != NULL && device->wait != NULL;
}

static uint32_t read_register(const struct sadring *device, uint32_t offset)
{
    return device->read32(device->user, device->base + offset);
}

static void write_register(const struct sadring *device, uint32_t offset, uint32_t value)
{
    device->write32(device->user, device->base + offset, value);
}

static int ratio_allowed(unsigned ratio)
{
    return ratio >= SADRING_RATIO_MIN && ratio <= SADRING_RATIO_MAX;
}

static int config_valid(const struct sadring_config *config)
{
    return config->kp <= 255 && config->ki <= 255 && config->kq0 <= 255
        && config->bias_wait <= 255 && config->ldo_wait <= 255
        && config->lock_window <= 15 && config->lock_run >= 1 && config->lock_run <= 31
        && config->guard <= 255 && config->loss_limit <= 15 && config->search_limit <= 15
        && config->lock_gross_ps <= 255
        && config->manual_band <= 7 && config->manual_code <= 255
        && config->lock_cycles >= 1;
}

/* A setting that keeps the logic out of LOCK, or starts band search before the
 * regulator's bias has settled, is refused before any bus access. LOSS_LIMIT 0
 * sends FIX back to TRACK on every update. */
static enum sadring_result setting_refused(const struct sadring_config *config)
{
    if (config->loss_limit == 0) return SADRING_LOSS_LIMIT_REFUSED;
    if (config->bias_wait < SADRING_BIAS_WAIT_MIN) return SADRING_BIAS_WAIT_REFUSED;
    return SADRING_OK;
}

/* The ratio goes to the logic with the enable clear, so the logic turns the loop
 * off and flags the error itself. A ratio too wide for its field is sent as 0,
 * because its low bits could name an allowed one. */
static enum sadring_result refuse_ratio(const struct sadring *device, unsigned ratio)
{
    uint32_t field = ratio <= 15 ? ratio : 0;

    write_register(device, SADRING_CTRL, field << SADRING_CTRL_RATIO_SHIFT);
    if (!(read_register(device, SADRING_STATUS) & SADRING_STATUS_RATIO_ERROR)) return SADRING_DEVICE_ERROR;
    return SADRING_RATIO_REFUSED;
}

static enum sadring_result poll_state(const struct sadring *device, uint32_t *status)
{
    unsigned waited = 0;

    for (;;) {
        *status = read_register(device, SADRING_STATUS);
        if (*status & SADRING_STATUS_RATIO_ERROR) return SADRING_DEVICE_ERROR;
        if (*status & SADRING_STATUS_CALIBRATION) return SADRING_CALIBRATION_FAILED;
        if ((*status & SADRING_STATUS_STATE_MASK) != SADRING_STATE_START) return SADRING_OK;
        if (waited >= START_SLACK) return SADRING_START_STUCK;
        device->wait(device->user, SADRING_POLL_CYCLES);
        waited += SADRING_POLL_CYCLES;
    }
}

void sadring_defaults(struct sadring_config *config, unsigned ratio)
{
    if (config == NULL) return;
    config->ratio = ratio;
    config->kp = 42;
    config->ki = 32;
    config->kq0 = 21;
    config->bias_wait = SADRING_BIAS_WAIT_DEFAULT;
    config->ldo_wait = 8;
    config->lock_window = 1;
    config->lock_run = 16;
    config->guard = 12;
    config->loss_limit = 8;
    config->search_limit = 4;
    config->lock_gross_ps = 30;
    config->manual = 0;
    config->manual_band = 0;
    config->manual_code = 128;
    config->lock_cycles = SADRING_LOCK_CYCLES;
}

enum sadring_result sadring_start(const struct sadring *device, const struct sadring_config *config)
{
    uint32_t control;
    uint32_t timing;
    uint32_t guard;
    uint32_t gain;
    uint32_t status;
    enum sadring_result result;

    if (!usable(device) || config == NULL || !config_valid(config)) return SADRING_BAD_ARGUMENT;
    result = setting_refused(config);
    if (result != SADRING_OK) return result;
    if (read_register(device, SADRING_ID) != SADRING_IDENTITY) return SADRING_NO_DEVICE;
    if (!ratio_allowed(config->ratio)) return refuse_ratio(device, config->ratio);

    /* ratio, with the loop off */
    control = (uint32_t)config->ratio << SADRING_CTRL_RATIO_SHIFT;
    if (config->manual)
        control |= SADRING_CTRL_MANUAL | (uint32_t)config->manual_band << SADRING_CTRL_BAND_SHIFT
                 | (uint32_t)config->manual_code << SADRING_CTRL_CODE_SHIFT;
    write_register(device, SADRING_CTRL, control);
    if (read_register(device, SADRING_CTRL) != control) return SADRING_DEVICE_ERROR;
    status = read_register(device, SADRING_STATUS);
    if ((status & SADRING_STATUS_RATIO_ERROR) || (status & SADRING_STATUS_STATE_MASK) != SADRING_STATE_START)
        return SADRING_DEVICE_ERROR;

    /* waits, limits and gains */
    timing = config->bias_wait | config->ldo_wait << 8 | config->lock_window << 16 | config->lock_run << 20;
    guard = config->guard | config->loss_limit << 8 | config->search_limit << 12 | config->lock_gross_ps << 16;
    gain = config->kp | config->ki << 8 | config->kq0 << 16;
    write_register(device, SADRING_TIMING, timing);
    write_register(device, SADRING_GUARD, guard);
    write_register(device, SADRING_GAIN, gain);
    if (read_register(device, SADRING_TIMING) != timing || read_register(device, SADRING_GUARD) != guard
        || (read_register(device, SADRING_GAIN) & GAIN_FIELDS) != gain)
        return SADRING_DEVICE_ERROR;
    write_register(device, SADRING_STATUS, STATUS_STICKY);

    /* enable: the logic runs the bias wait, then the regulator wait */
    write_register(device, SADRING_CTRL, control | SADRING_CTRL_ENABLE);
    if (read_register(device, SADRING_CTRL) != (control | SADRING_CTRL_ENABLE)) return SADRING_DEVICE_ERROR;

    device->wait(device->user, config->bias_wait * 16u + 1u);
    if (read_register(device, SADRING_STATUS) & STATUS_ERRORS) return SADRING_DEVICE_ERROR;

    device->wait(device->user, config->ldo_wait * 16u + 2u);
    if (config->manual) {
        status = read_register(device, SADRING_STATUS);
        if ((status & STATUS_ERRORS) || (status & SADRING_STATUS_STATE_MASK) != SADRING_STATE_START
            || (status >> SADRING_STATUS_BAND_SHIFT & 7u) != config->manual_band)
            return SADRING_DEVICE_ERROR;
        return SADRING_OK;
    }
    result = poll_state(device, &status);
    if (result != SADRING_OK) return result;

    return sadring_wait_lock(device, config->lock_cycles);
}

/* The bound counts the cycles given to the wait callback. The bus time of the
 * STATUS reads between them comes on top. */
enum sadring_result sadring_wait_lock(const struct sadring *device, unsigned lock_cycles)
{
    unsigned waited = 0;
    unsigned step;
    uint32_t status;

    if (!usable(device) || lock_cycles == 0) return SADRING_BAD_ARGUMENT;

    for (;;) {
        status = read_register(device, SADRING_STATUS);
        if (status & SADRING_STATUS_RATIO_ERROR) return SADRING_RATIO_REFUSED;
        if (status & SADRING_STATUS_CALIBRATION) return SADRING_CALIBRATION_FAILED;
        if (status & SADRING_STATUS_LOCK) return SADRING_LOCKED;
        if (waited >= lock_cycles) return SADRING_TIMEOUT;
        step = lock_cycles - waited < SADRING_POLL_CYCLES ? lock_cycles - waited : SADRING_POLL_CYCLES;
        device->wait(device->user, step);
        waited += step;
    }
}

/* The logic restarts acquisition itself when an enabled loop gets a new ratio. */
enum sadring_result sadring_set_ratio(const struct sadring *device, unsigned ratio, unsigned lock_cycles)
{
    uint32_t previous;
    uint32_t control;
    uint32_t status;

    if (!usable(device) || lock_cycles == 0) return SADRING_BAD_ARGUMENT;
    if (!ratio_allowed(ratio)) return refuse_ratio(device, ratio);

    previous = read_register(device, SADRING_CTRL);
    control = (previous & ~(RATIO_FIELD | SADRING_CTRL_RESTART)) | (uint32_t)ratio << SADRING_CTRL_RATIO_SHIFT;
    write_register(device, SADRING_CTRL, control);

    /* a new ratio drops the flag at the write's own edge */
    status = read_register(device, SADRING_STATUS);
    if (status & SADRING_STATUS_RATIO_ERROR) return SADRING_DEVICE_ERROR;
    if ((status & SADRING_STATUS_LOCK) && control != previous) return SADRING_DEVICE_ERROR;
    if (!(control & SADRING_CTRL_ENABLE) || (control & SADRING_CTRL_MANUAL)) return SADRING_OK;

    return sadring_wait_lock(device, lock_cycles);
}

enum sadring_result sadring_stop(const struct sadring *device)
{
    uint32_t control;
    uint32_t status;

    if (!usable(device)) return SADRING_BAD_ARGUMENT;

    control = read_register(device, SADRING_CTRL);
    write_register(device, SADRING_CTRL, control & ~(SADRING_CTRL_ENABLE | SADRING_CTRL_RESTART));
    /* the logic leaves its state at the edge after the write, and read data is
     * taken at the edge that starts the read, so STATUS shows the stop one
     * reference cycle later */
    device->wait(device->user, 1u);
    status = read_register(device, SADRING_STATUS);
    if ((status & SADRING_STATUS_LOCK) || (status & SADRING_STATUS_STATE_MASK) != SADRING_STATE_START)
        return SADRING_DEVICE_ERROR;
    return SADRING_OK;
}

/* A loss of lock, or any fall of the flag that no write caused, stays reported
 * until sadring_clear_loss(), even after a relock. */
enum sadring_result sadring_check(const struct sadring *device, struct sadring_status *status)
{
    uint32_t word;
    uint32_t code;

    if (!usable(device)) return SADRING_BAD_ARGUMENT;

    word = read_register(device, SADRING_STATUS);
    if (status != NULL) {
        code = read_register(device, SADRING_CODE);
        status->state = word & SADRING_STATUS_STATE_MASK;
        status->band = word >> SADRING_STATUS_BAND_SHIFT & 7u;
        status->band_searches = word >> SADRING_STATUS_SEARCH_SHIFT & 15u;
        status->locked = (word & SADRING_STATUS_LOCK) != 0;
        status->loss = (word & SADRING_STATUS_LOSS) != 0;
        status->unlock = (word & SADRING_STATUS_UNLOCK) != 0;
        status->calibration_failed = (word & SADRING_STATUS_CALIBRATION) != 0;
        status->ratio_error = (word & SADRING_STATUS_RATIO_ERROR) != 0;
        status->code = code & 0xFFFu;
        status->stored = code >> 16 & 0xFFFu;
    }

    if (word & SADRING_STATUS_RATIO_ERROR) return SADRING_RATIO_REFUSED;
    if (word & SADRING_STATUS_CALIBRATION) return SADRING_CALIBRATION_FAILED;
    if (word & STATUS_STICKY) return SADRING_LOSS_OF_LOCK;
    if (word & SADRING_STATUS_LOCK) return SADRING_LOCKED;
    return SADRING_NOT_LOCKED;
}

enum sadring_result sadring_clear_loss(const struct sadring *device)
{
    if (!usable(device)) return SADRING_BAD_ARGUMENT;
    write_register(device, SADRING_STATUS, STATUS_STICKY);
    return SADRING_OK;
}

const char *sadring_result_name(enum sadring_result result)
{
    switch (result) {
    case SADRING_OK: return "ok";
    case SADRING_LOCKED: return "locked";
    case SADRING_NOT_LOCKED: return "not locked";
    case SADRING_TIMEOUT: return "timeout";
    case SADRING_LOSS_OF_LOCK: return "loss of lock";
    case SADRING_CALIBRATION_FAILED: return "calibration failed";
    case SADRING_RATIO_REFUSED: return "ratio refused";
    case SADRING_START_STUCK: return "start stuck";
    case SADRING_NO_DEVICE: return "no device";
    case SADRING_DEVICE_ERROR: return "device error";
    case SADRING_BAD_ARGUMENT: return "bad argument";
    case SADRING_LOSS_LIMIT_REFUSED: return "loss limit refused";
    case SADRING_BIAS_WAIT_REFUSED: return "bias wait refused";
    }
    return "unknown result";
}
