/* Maupil power-up, power-down and wake */

#include "maupil_bringup.h"

#include "maupil_regs.h"
#include "maupil_shim.h"

static const uint8_t icp_table[][MAUPIL_BANDS] = MAUPIL_ICP_TABLE;

static const uint8_t run = MAUPIL_CTRL_START | MAUPIL_CTRL_ALLOW_INJ | MAUPIL_CTRL_TRACK;

static unsigned state_of(uint8_t status)
{
    return status & MAUPIL_STATUS_STATE;
}

static int locked(uint8_t status)
{
    return state_of(status) == MAUPIL_STATE_LOCKED && (status & MAUPIL_STATUS_LOCK);
}

/* Poll until LOCKED holds, cal_fail, lost or the poll limit */
static enum maupil_outcome poll_attempt(struct maupil_result *result)
{
    unsigned held = 0;

    for (unsigned poll = 0; poll < MAUPIL_LOCK_POLLS; poll++) {
        maupil_wait(MAUPIL_POLL_WAIT);
        result->status = maupil_read(MAUPIL_STATUS);
        result->polls++;

        if (result->status & MAUPIL_STATUS_LOST)
            return MAUPIL_LOST;
        if (result->status & MAUPIL_STATUS_CAL_FAIL)
            return MAUPIL_CAL_FAIL;

        held = locked(result->status) ? held + 1 : 0;
        if (held == MAUPIL_CONFIRM_POLLS)
            return MAUPIL_LOCKED;
    }
    return MAUPIL_TIMEOUT;
}

/* Read the codes that the sequencer holds and check ICP once locked */
static void finish(enum maupil_outcome outcome, struct maupil_result *result)
{
    const unsigned ratio = result->ratio;

    result->band = maupil_read(MAUPIL_BAND);
    result->trim = maupil_read(MAUPIL_TRIM);
    result->icp = maupil_read(MAUPIL_ICP);
    result->outcome = outcome;

    /* Once locked the band is fixed, so ICP must be the table's entry for it */
    if (outcome == MAUPIL_LOCKED) {
        if (ratio >= MAUPIL_RATIO_MIN && ratio <= MAUPIL_RATIO_MAX)
            result->icp_expected = icp_table[ratio - MAUPIL_RATIO_MIN][result->band & (MAUPIL_BANDS - 1u)];
        if (result->icp != result->icp_expected)
            result->outcome = MAUPIL_READBACK;
    }
}

void maupil_power_up(unsigned ratio, struct maupil_result *result)
{
    enum maupil_outcome outcome;

    *result = (struct maupil_result){.ratio = ratio};

    /* Stop the sequencer and clear the sticky flags */
    maupil_write(MAUPIL_CTRL, 0);
    maupil_write(MAUPIL_STATUS, MAUPIL_STATUS_LOST | MAUPIL_STATUS_ERR);

    /* Wait for the bias */
    maupil_wait(MAUPIL_BIAS_WAIT);

    /* Set N, which the logic refuses with ERR outside 6 to 10 */
    maupil_write(MAUPIL_DIV, (uint8_t)ratio);
    result->status = maupil_read(MAUPIL_STATUS);
    if (result->status & MAUPIL_STATUS_ERR) {
        result->outcome = MAUPIL_REFUSED;
        return;
    }

    /* Check N */
    result->ratio_read = maupil_read(MAUPIL_DIV);
    if (result->ratio_read != ratio) {
        result->outcome = MAUPIL_READBACK;
        return;
    }

    /* Start, then restart on lost a bounded number of times */
    maupil_write(MAUPIL_CTRL, run);
    for (;;) {
        outcome = poll_attempt(result);
        if (outcome != MAUPIL_LOST)
            break;
        if (result->restarts == MAUPIL_MAX_RESTARTS)
            break;
        result->restarts++;
        maupil_write(MAUPIL_STATUS, MAUPIL_STATUS_LOST);
        maupil_write(MAUPIL_CTRL, run | MAUPIL_CTRL_RESTART);
    }

    finish(outcome, result);
}

void maupil_power_down(struct maupil_result *result)
{
    uint8_t control;

    *result = (struct maupil_result){.outcome = MAUPIL_POWERED_DOWN};

    /* Set pd and keep the other controls */
    control = maupil_read(MAUPIL_CTRL);
    maupil_write(MAUPIL_CTRL, control | MAUPIL_CTRL_PD);
    maupil_wait(MAUPIL_PD_WAIT);

    /* Check PD with the lock flag cleared */
    result->status = maupil_read(MAUPIL_STATUS);
    result->ratio_read = maupil_read(MAUPIL_DIV);
    result->ratio = result->ratio_read;
    if (state_of(result->status) != MAUPIL_STATE_PD || (result->status & MAUPIL_STATUS_LOCK))
        result->outcome = MAUPIL_READBACK;
}

void maupil_wake(struct maupil_result *result)
{
    *result = (struct maupil_result){0};

    /* The sequencer keeps the N latched in power-down */
    result->ratio_read = maupil_read(MAUPIL_DIV);
    result->ratio = result->ratio_read;

    /* Clear a lost flag from before the power-down, then release pd with the
       sequencer running, so it takes its bias wait and the whole sequence */
    maupil_write(MAUPIL_STATUS, MAUPIL_STATUS_LOST);
    maupil_write(MAUPIL_CTRL, run);

    finish(poll_attempt(result), result);
}
