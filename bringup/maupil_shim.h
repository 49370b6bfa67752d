/* Maupil register shim */

#ifndef MAUPIL_SHIM_H
#define MAUPIL_SHIM_H

#include <stdint.h>

/* One register access on the logic's 8-bit bus */
uint8_t maupil_read(unsigned addr);
void maupil_write(unsigned addr, uint8_t value);

/* Return after this many cycles of the 100 MHz reference */
void maupil_wait(unsigned cycles);

#endif
