/* sevrx lane bring-up through the logic's registers */

#ifndef SEVRX_TRAIN_H
#define SEVRX_TRAIN_H

#include <stdint.h>

#include "sevrx_regs.h"

#ifdef __cplusplus
extern "C" {
#endif

/* bus access, 0 on success */
typedef int (*sevrx_bus_read_fn)(void *context, uint32_t address, uint32_t *value);
typedef int (*sevrx_bus_write_fn)(void *context, uint32_t address, uint32_t value);

struct sevrx_bus {
    sevrx_bus_read_fn read;
    sevrx_bus_write_fn write;
    void *context;
};

enum sevrx_train_error {
    SEVRX_TRAIN_OK = 0,
    SEVRX_TRAIN_BUS,
    SEVRX_TRAIN_WRONG_ID,
    SEVRX_TRAIN_NO_RESTART,
    SEVRX_TRAIN_RAIL,
    SEVRX_TRAIN_TIMEOUT,
    SEVRX_TRAIN_POLL_LIMIT,
    SEVRX_TRAIN_PRBS_ERRORS,
    SEVRX_TRAIN_NOT_LOCKED,
    SEVRX_TRAIN_STATE_BACKWARDS,
    SEVRX_TRAIN_STATE_UNKNOWN,
    SEVRX_TRAIN_BAD_STATUS,
    SEVRX_TRAIN_ERROR_COUNT
};

struct sevrx_train_config {
    /* sequencer limits in core cycles */
    uint16_t timeout_trim;
    uint16_t timeout_adapt;
    uint16_t timeout_check;
    uint16_t check_words;
    uint8_t window_drop;
    uint16_t adapt_windows;
    uint8_t prbs31;

    /* our own limit in STATUS reads for each step, indexed by SEVRX_STATE_IDLE to SEVRX_STATE_CHECK */
    uint32_t poll_limit[SEVRX_STATE_CHECK + 1];
};

struct sevrx_path_codes {
    int8_t h1;
    int8_t h2;
    int8_t offset;
    uint8_t level;
    uint8_t trim_data;
    uint8_t trim_error;
    uint8_t polarity;
};

struct sevrx_train_result {
    enum sevrx_train_error error;
    uint8_t step;       /* SEVRX_STATE_* in which bring-up ended */
    uint8_t fail_code;  /* SEVRX_CODE_* of a code at its rail */
    uint8_t fail_path;  /* 0 even, 1 odd */
    uint8_t fail_rail;  /* 1 upper, 0 lower */
    uint8_t locked;
    uint32_t id;
    uint32_t status;    /* last STATUS word read */
    uint32_t cycles;
    uint32_t errors;
    uint32_t reads;     /* bus reads in the whole bring-up */
    struct sevrx_path_codes path[2];
};

void sevrx_train_defaults(struct sevrx_train_config *config);
enum sevrx_train_error sevrx_train(const struct sevrx_bus *bus, const struct sevrx_train_config *config,
                                   struct sevrx_train_result *result);
const char *sevrx_train_error_name(enum sevrx_train_error error);
const char *sevrx_state_name(unsigned state);
const char *sevrx_code_name(unsigned code);

#ifdef __cplusplus
}
#endif

#endif
