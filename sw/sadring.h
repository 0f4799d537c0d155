/* sadring bring-up library: register programming, start-up and lock */
#ifndef SADRING_H
#define SADRING_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* register offsets */
#define SADRING_CTRL   0x00u
#define SADRING_STATUS 0x04u
#define SADRING_CODE   0x08u
#define SADRING_GAIN   0x0Cu
#define SADRING_TIMING 0x10u
#define SADRING_GUARD  0x14u
#define SADRING_TDC    0x18u
#define SADRING_ID     0x1Cu

#define SADRING_IDENTITY 0x5AD00100u

/* CTRL */
#define SADRING_CTRL_ENABLE      (1u << 0)
#define SADRING_CTRL_RESTART     (1u << 1)
#define SADRING_CTRL_MANUAL      (1u << 2)
#define SADRING_CTRL_WEIGHT_HOLD (1u << 3)
#define SADRING_CTRL_RATIO_SHIFT 4
#define SADRING_CTRL_BAND_SHIFT  8
#define SADRING_CTRL_CODE_SHIFT  16

/* STATUS */
#define SADRING_STATUS_STATE_MASK   0x7u
#define SADRING_STATUS_LOCK         (1u << 3)
#define SADRING_STATUS_LOSS         (1u << 4)
#define SADRING_STATUS_BAND_SHIFT   5
#define SADRING_STATUS_CALIBRATION  (1u << 9)
#define SADRING_STATUS_RATIO_ERROR  (1u << 10)
#define SADRING_STATUS_UNLOCK       (1u << 11)
#define SADRING_STATUS_SEARCH_SHIFT 16

/* acquisition states in STATUS[2:0] */
#define SADRING_STATE_START 0u
#define SADRING_STATE_BAND  1u
#define SADRING_STATE_TRACK 2u
#define SADRING_STATE_FIX   3u
#define SADRING_STATE_LOCK  4u

/* The shortest BIAS_WAIT the library accepts, in units of 16 reference cycles
 * (32 ns at 500 MHz): the regulator takes NB through its own filter, and that
 * bias is 1 % settled 2.4 us (tt) to 3.0 us (ss) after NB (design review of
 * release 1.0, V29), so the floor is 94 units, 3.01 us. */
#define SADRING_BIAS_WAIT_MIN 94u

/* The library's BIAS_WAIT, and the logic's reset value, above the floor: 3.2 us */
#define SADRING_BIAS_WAIT_DEFAULT 100u

#define SADRING_RATIO_MIN 4u
#define SADRING_RATIO_MAX 8u

/* Twice the specification's lock time of 150 reference cycles. */
#define SADRING_LOCK_CYCLES 300u

/* STATUS is read once every this many reference cycles while waiting */
#define SADRING_POLL_CYCLES 4u

enum sadring_result {
    SADRING_OK = 0,
    SADRING_LOCKED,
    SADRING_NOT_LOCKED,
    SADRING_TIMEOUT,
    SADRING_LOSS_OF_LOCK,
    SADRING_CALIBRATION_FAILED,
    SADRING_RATIO_REFUSED,
    SADRING_START_STUCK,
    SADRING_NO_DEVICE,
    SADRING_DEVICE_ERROR,
    SADRING_BAD_ARGUMENT,
    SADRING_LOSS_LIMIT_REFUSED,
    SADRING_BIAS_WAIT_REFUSED
};

/* bus access supplied by the SoC; addresses are base plus a register offset */
typedef uint32_t (*sadring_read_fn)(void *user, uint32_t address);
typedef void (*sadring_write_fn)(void *user, uint32_t address, uint32_t value);
typedef void (*sadring_wait_fn)(void *user, uint32_t reference_cycles);

struct sadring {
    sadring_read_fn read32;
    sadring_write_fn write32;
    sadring_wait_fn wait;
    void *user;
    uint32_t base;
};

struct sadring_config {
    unsigned ratio;

    /* GAIN */
    unsigned kp;
    unsigned ki;
    unsigned kq0;

    /* TIMING: the waits count 16 reference cycles each */
    unsigned bias_wait;
    unsigned ldo_wait;
    unsigned lock_window;
    unsigned lock_run;

    /* GUARD */
    unsigned guard;
    unsigned loss_limit;
    unsigned search_limit;
    unsigned lock_gross_ps;

    /* open loop at a fixed band and code */
    int manual;
    unsigned manual_band;
    unsigned manual_code;

    /* bound of the lock wait in reference cycles */
    unsigned lock_cycles;
};

struct sadring_status {
    unsigned state;
    unsigned band;
    unsigned band_searches;
    int locked;
    int loss;
    int unlock;
    int calibration_failed;
    int ratio_error;
    unsigned code;
    unsigned stored;
};

void sadring_defaults(struct sadring_config *config, unsigned ratio);
enum sadring_result sadring_start(const struct sadring *device, const struct sadring_config *config);
enum sadring_result sadring_wait_lock(const struct sadring *device, unsigned lock_cycles);
enum sadring_result sadring_set_ratio(const struct sadring *device, unsigned ratio, unsigned lock_cycles);
enum sadring_result sadring_stop(const struct sadring *device);
enum sadring_result sadring_check(const struct sadring *device, struct sadring_status *status);
enum sadring_result sadring_clear_loss(const struct sadring *device);
const char *sadring_result_name(enum sadring_result result);

#ifdef __cplusplus
}
#endif

#endif
