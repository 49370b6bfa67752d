/* Maupil power-up, power-down and wake */

#ifndef MAUPIL_BRINGUP_H
#define MAUPIL_BRINGUP_H

#include <stdint.h>

/* Outcomes, which are also the program's exit codes, except that a power-down
   that took (MAUPIL_POWERED_DOWN) exits 0 */
enum maupil_outcome {
    MAUPIL_LOCKED = 0,
    MAUPIL_LINK = 1,
    MAUPIL_REFUSED = 2,
    MAUPIL_CAL_FAIL = 3,
    MAUPIL_TIMEOUT = 4,
    MAUPIL_LOST = 5,
    MAUPIL_READBACK = 6,
    MAUPIL_USAGE = 7,
    MAUPIL_POWERED_DOWN = 8
};

/* Reference cycles at 100 MHz */
#define MAUPIL_POLL_WAIT 128u

/* Stopping the sequencer cuts its own 600-cycle bias wait short, and the
   ring's floor filter needs about 6 us to settle, so wait as long here. */
#define MAUPIL_BIAS_WAIT 600u

/* Polls for one attempt, about 83 us, twice the lock time allowed. A wake
   takes the sequencer's own 6 us bias wait first, so the same count serves. */
#define MAUPIL_LOCK_POLLS 64u

/* LOCKED must hold over this many polls in a row, about 10 us */
#define MAUPIL_CONFIRM_POLLS 8u

#define MAUPIL_MAX_RESTARTS 2u

/* The sequencer enters PD two cycles after the CTRL write */
#define MAUPIL_PD_WAIT 4u

struct maupil_result {
    enum maupil_outcome outcome;
    unsigned ratio;
    uint8_t status;
    uint8_t band;
    uint8_t trim;
    uint8_t icp;
    uint8_t icp_expected;
    uint8_t ratio_read;
    unsigned polls;
    unsigned restarts;
};

void maupil_power_up(unsigned ratio, struct maupil_result *result);
void maupil_power_down(struct maupil_result *result);
void maupil_wake(struct maupil_result *result);

#endif
