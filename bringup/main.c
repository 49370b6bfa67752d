/* Maupil bring-up program */

#include <stdio.h>
#include <stdlib.h>
#include <string.h>

#include "maupil_bringup.h"

static int parse_ratio(const char *text, unsigned *ratio)
{
    char *end;
    unsigned long value;

    if (text[0] < '0' || text[0] > '9')
        return 0;
    value = strtoul(text, &end, 10);
    if (*end != '\0' || value > 255)
        return 0;
    *ratio = (unsigned)value;
    return 1;
}

static void report(const struct maupil_result *result)
{
    const unsigned ratio = result->ratio;

    switch (result->outcome) {
    case MAUPIL_LOCKED:
        fprintf(stderr, "maupil: locked: N = %u, band = %u, trim = 0x%02x, polls = %u, restarts = %u\n",
                ratio, result->band, result->trim, result->polls, result->restarts);
        break;
    case MAUPIL_REFUSED:
        fprintf(stderr, "maupil: refused: N = %u, status = 0x%02x\n", ratio, result->status);
        break;
    case MAUPIL_READBACK:
        fprintf(stderr, "maupil: readback: N = %u, DIV = %u, band = %u, ICP = %u, ICP expected = %u\n",
                ratio, result->ratio_read, result->band, result->icp, result->icp_expected);
        break;
    case MAUPIL_CAL_FAIL:
        fprintf(stderr, "maupil: cal_fail: N = %u, status = 0x%02x, band = %u, trim = 0x%02x, "
                "polls = %u, restarts = %u\n", ratio, result->status, result->band, result->trim,
                result->polls, result->restarts);
        break;
    case MAUPIL_TIMEOUT:
        fprintf(stderr, "maupil: time-out: N = %u, status = 0x%02x, polls = %u, restarts = %u\n",
                ratio, result->status, result->polls, result->restarts);
        break;
    case MAUPIL_LOST:
        fprintf(stderr, "maupil: lost: N = %u, status = 0x%02x, polls = %u, restarts = %u\n",
                ratio, result->status, result->polls, result->restarts);
        break;
    case MAUPIL_POWERED_DOWN:
        fprintf(stderr, "maupil: powered down: N = %u, status = 0x%02x\n", ratio, result->status);
        break;
    default:
        fprintf(stderr, "maupil: outcome %d\n", (int)result->outcome);
        break;
    }
}

int main(int argc, char **argv)
{
    struct maupil_result result;
    unsigned ratio;

    /* Power up at N, or power down, or wake at the N latched */
    if (argc == 2 && strcmp(argv[1], "down") == 0) {
        maupil_power_down(&result);
    } else if (argc == 2 && strcmp(argv[1], "wake") == 0) {
        maupil_wake(&result);
    } else if (argc == 2 && parse_ratio(argv[1], &ratio)) {
        maupil_power_up(ratio, &result);
    } else {
        fprintf(stderr, "maupil: usage: %s N (0 to 255) | down | wake\n", argc > 0 ? argv[0] : "maupil_bringup");
        return MAUPIL_USAGE;
    }

    report(&result);
    return result.outcome == MAUPIL_POWERED_DOWN ? 0 : (int)result.outcome;
}
