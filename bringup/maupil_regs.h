/* Maupil register map */

#ifndef MAUPIL_REGS_H
#define MAUPIL_REGS_H

/* Addresses */
#define MAUPIL_CTRL 0u
#define MAUPIL_DIV 1u
#define MAUPIL_STATUS 2u
#define MAUPIL_BAND 3u
#define MAUPIL_TRIM 4u
#define MAUPIL_ICP 5u
#define MAUPIL_SETTLE 6u

/* CTRL */
#define MAUPIL_CTRL_START 0x01u
#define MAUPIL_CTRL_RESTART 0x02u
#define MAUPIL_CTRL_ALLOW_INJ 0x04u
#define MAUPIL_CTRL_TRACK 0x08u
#define MAUPIL_CTRL_MANUAL 0x10u
#define MAUPIL_CTRL_PD 0x20u

/* STATUS, where writing 1 to LOST or ERR clears it */
#define MAUPIL_STATUS_STATE 0x0fu
#define MAUPIL_STATUS_LOCK 0x10u
#define MAUPIL_STATUS_LOST 0x20u
#define MAUPIL_STATUS_CAL_FAIL 0x40u
#define MAUPIL_STATUS_ERR 0x80u

/* Sequencer states */
#define MAUPIL_STATE_IDLE 0u
#define MAUPIL_STATE_BIAS 1u
#define MAUPIL_STATE_LOCKED 9u
#define MAUPIL_STATE_FAIL 10u
#define MAUPIL_STATE_PD 12u

/* Ratios that DIV takes */
#define MAUPIL_RATIO_MIN 6u
#define MAUPIL_RATIO_MAX 10u

/* Pump units that the logic sets for N = 6 to 10 (rows) and band 0 to 15.
   Written by tools/icp_table.py, the same table as the sequencer's RTL,
   since the bring-up code checks ICP against it once locked. */
#define MAUPIL_BANDS 16u
#define MAUPIL_ICP_TABLE { \
    {7u, 7u, 7u, 7u, 7u, 7u, 8u, 8u, 9u, 9u, 9u, 10u, 10u, 10u, 11u, 11u}, \
    {7u, 7u, 7u, 7u, 8u, 8u, 9u, 9u, 10u, 10u, 11u, 11u, 12u, 12u, 13u, 13u}, \
    {7u, 7u, 7u, 8u, 8u, 9u, 10u, 10u, 11u, 12u, 13u, 13u, 14u, 14u, 14u, 14u}, \
    {7u, 7u, 8u, 9u, 10u, 11u, 11u, 12u, 12u, 13u, 13u, 13u, 13u, 13u, 13u, 13u}, \
    {7u, 8u, 9u, 10u, 11u, 12u, 12u, 13u, 14u, 14u, 14u, 14u, 14u, 14u, 14u, 14u} \
}

#endif
