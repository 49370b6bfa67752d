/* Maupil register shim over a pipe */

#define _POSIX_C_SOURCE 200809L

#include <signal.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

#include "maupil_bringup.h"
#include "maupil_shim.h"

/* Requests go out on stdout, one line each, and every request waits for its
   answer line on stdin:
     R addr          answered by the value, decimal 0 to 255
     W addr value    answered by ok
     D cycles        answered by ok once the cycles have passed
   Anything else in an answer, or no answer, ends the program with MAUPIL_LINK. */

#define ANSWER_SIZE 16

static char request[32];

static void link_failed(const char *what, const char *answer)
{
    if (answer)
        fprintf(stderr, "maupil: link: %s \"%s\" to \"%s\"\n", what, answer, request);
    else
        fprintf(stderr, "maupil: link: %s to \"%s\"\n", what, request);
    exit(MAUPIL_LINK);
}

/* Send one request and return its answer line without the newline */
static const char *exchange(void)
{
    static int started;
    static char answer[ANSWER_SIZE];
    size_t length;

    /* Ignore SIGPIPE, so a closed pipe is reported as a link failure */
    if (!started) {
        signal(SIGPIPE, SIG_IGN);
        started = 1;
    }

    if (printf("%s\n", request) < 0 || fflush(stdout) != 0)
        link_failed("request not sent", NULL);

    if (!fgets(answer, sizeof answer, stdin))
        link_failed("no answer", NULL);
    length = strlen(answer);
    if (length == 0 || answer[length - 1] != '\n') {
        answer[strcspn(answer, "\n")] = '\0';
        link_failed("answer cut or too long", answer);
    }
    answer[length - 1] = '\0';
    return answer;
}

static void expect_ok(void)
{
    const char *answer = exchange();

    if (strcmp(answer, "ok") != 0)
        link_failed("garbled answer", answer);
}

uint8_t maupil_read(unsigned addr)
{
    const char *answer;
    unsigned value = 0;
    size_t digits;

    snprintf(request, sizeof request, "R %u", addr);
    answer = exchange();

    /* Take one to three decimal digits and nothing else */
    digits = strspn(answer, "0123456789");
    if (digits == 0 || digits > 3 || answer[digits] != '\0')
        link_failed("garbled answer", answer);
    for (size_t index = 0; index < digits; index++)
        value = value * 10u + (unsigned)(answer[index] - '0');
    if (value > 255u)
        link_failed("answer out of range", answer);
    return (uint8_t)value;
}

void maupil_write(unsigned addr, uint8_t value)
{
    snprintf(request, sizeof request, "W %u %u", addr, (unsigned)value);
    expect_ok();
}

void maupil_wait(unsigned cycles)
{
    snprintf(request, sizeof request, "D %u", cycles);
    expect_ok();
}
