/* sevrx lane bring-up through the logic's registers */

#include "sevrx_train.h"

#include <stddef.h>
#include <string.h>

#define FIELD(word, reg, name) (((word) & SEVRX_##reg##_##name##_MASK) >> SEVRX_##reg##_##name##_SHIFT)
#define PLACE(value, reg, name) (((uint32_t)(value) << SEVRX_##reg##_##name##_SHIFT) & SEVRX_##reg##_##name##_MASK)

/* Reads that a step may take beyond its own cycle limit. A read lasts at least
 * one core cycle, so the sequencer reports its own time-out first. */
#define POLL_MARGIN 64u
#define POLL_SHORT_STEP 64u

static const char *const error_names[SEVRX_TRAIN_ERROR_COUNT] = {
    "none", "bus", "wrong_id", "no_restart", "rail", "timeout", "poll_limit", "prbs_errors", "not_locked",
    "state_backwards", "state_unknown", "bad_status",
};

static const char *const state_names[] = {"idle", "reset", "trim", "adapt", "check", "done", "fail"};
static const char *const code_names[] = {"none", "h1", "h2", "offset", "level", "trim_data", "trim_error"};

struct session {
    const struct sevrx_bus *bus;
    struct sevrx_train_result *result;
};

static int read_register(struct session *session, uint32_t address, uint32_t *value)
{
    session->result->reads++;
    return session->bus->read(session->bus->context, address, value) == 0;
}

static int write_register(struct session *session, uint32_t address, uint32_t value)
{
    return session->bus->write(session->bus->context, address, value) == 0;
}

static int8_t signed_byte(uint32_t raw)
{
    return (int8_t)(raw >= 128u ? (int)raw - 256 : (int)raw);
}

static void unpack_codes(struct sevrx_path_codes *codes, uint32_t word, uint32_t trims)
{
    /* both paths share one field layout */
    codes->h1 = signed_byte(FIELD(word, CODES_E, H1));
    codes->h2 = signed_byte(FIELD(word, CODES_E, H2));
    codes->offset = signed_byte(FIELD(word, CODES_E, OFFSET));
    codes->level = (uint8_t)FIELD(word, CODES_E, LEVEL);
    codes->trim_data = (uint8_t)FIELD(trims, TRIMS_E, TRIM_DATA);
    codes->trim_error = (uint8_t)FIELD(trims, TRIMS_E, TRIM_ERROR);
    codes->polarity = (uint8_t)FIELD(trims, TRIMS_E, POLARITY);
}

static int read_back(struct session *session)
{
    struct sevrx_train_result *result = session->result;
    uint32_t codes_e, trims_e, codes_o, trims_o;

    if (!read_register(session, SEVRX_CODES_E_ADDR, &codes_e) ||
        !read_register(session, SEVRX_TRIMS_E_ADDR, &trims_e) ||
        !read_register(session, SEVRX_CODES_O_ADDR, &codes_o) ||
        !read_register(session, SEVRX_TRIMS_O_ADDR, &trims_o) ||
        !read_register(session, SEVRX_CYCLES_ADDR, &result->cycles) ||
        !read_register(session, SEVRX_ERRORS_ADDR, &result->errors))
        return 0;
    unpack_codes(&result->path[0], codes_e, trims_e);
    unpack_codes(&result->path[1], codes_o, trims_o);
    return 1;
}

static enum sevrx_train_error failure_of(struct sevrx_train_result *result, uint32_t status)
{
    unsigned reason = FIELD(status, STATUS, REASON);
    unsigned step = FIELD(status, STATUS, FAIL_STEP);
    unsigned code = FIELD(status, STATUS, FAIL_CODE);

    result->step = (uint8_t)step;
    result->fail_code = (uint8_t)code;
    result->fail_path = (uint8_t)FIELD(status, STATUS, FAIL_PATH);
    result->fail_rail = (uint8_t)FIELD(status, STATUS, FAIL_RAIL);
    if (step < SEVRX_STATE_RESET || step > SEVRX_STATE_CHECK)
        return SEVRX_TRAIN_BAD_STATUS;

    switch (reason) {
    case SEVRX_REASON_RAIL:
        if (code == SEVRX_CODE_NONE || code > SEVRX_CODE_TRIM_ERROR)
            return SEVRX_TRAIN_BAD_STATUS;
        return SEVRX_TRAIN_RAIL;
    case SEVRX_REASON_TIMEOUT:
        return step >= SEVRX_STATE_TRIM ? SEVRX_TRAIN_TIMEOUT : SEVRX_TRAIN_BAD_STATUS;
    case SEVRX_REASON_ERRORS:
        return step == SEVRX_STATE_CHECK ? SEVRX_TRAIN_PRBS_ERRORS : SEVRX_TRAIN_BAD_STATUS;
    default:
        return SEVRX_TRAIN_BAD_STATUS;
    }
}

/* Poll STATUS from the start pulse to done or fail. */
static enum sevrx_train_error follow(struct session *session, const struct sevrx_train_config *config)
{
    struct sevrx_train_result *result = session->result;
    unsigned previous = SEVRX_STATE_IDLE;
    uint32_t polls = 0;
    int first = 1;

    for (;;) {
        uint32_t status;
        unsigned state;

        if (!read_register(session, SEVRX_STATUS_ADDR, &status))
            return SEVRX_TRAIN_BUS;
        result->status = status;
        result->locked = (uint8_t)FIELD(status, STATUS, LOCKED);
        state = FIELD(status, STATUS, STATE);
        result->step = (uint8_t)state;

        if (state > SEVRX_STATE_FAIL)
            return SEVRX_TRAIN_STATE_UNKNOWN;
        if (state == SEVRX_STATE_FAIL)
            return first ? SEVRX_TRAIN_NO_RESTART : failure_of(result, status);
        if (FIELD(status, STATUS, REASON) != SEVRX_REASON_NONE)
            return SEVRX_TRAIN_BAD_STATUS;

        /* A state past trim on the first read may be the end of an earlier
         * training, so the restart cannot be told from it. */
        if (first && state > SEVRX_STATE_TRIM)
            return SEVRX_TRAIN_NO_RESTART;
        first = 0;
        if (state < previous)
            return SEVRX_TRAIN_STATE_BACKWARDS;
        if (state == SEVRX_STATE_DONE)
            return SEVRX_TRAIN_OK;

        if (state != previous) {
            previous = state;
            polls = 0;
        }
        if (++polls > config->poll_limit[state])
            return SEVRX_TRAIN_POLL_LIMIT;
    }
}

void sevrx_train_defaults(struct sevrx_train_config *config)
{
    memset(config, 0, sizeof *config);
    config->timeout_trim = (uint16_t)FIELD(SEVRX_TIMEOUT_TRIM_RESET, TIMEOUT_TRIM, CYCLES);
    config->timeout_adapt = (uint16_t)FIELD(SEVRX_TIMEOUT_ADAPT_RESET, TIMEOUT_ADAPT, CYCLES);
    config->timeout_check = (uint16_t)FIELD(SEVRX_TIMEOUT_CHECK_RESET, TIMEOUT_CHECK, CYCLES);
    config->check_words = (uint16_t)FIELD(SEVRX_CHECK_WORDS_RESET, CHECK_WORDS, WORDS);
    config->window_drop = (uint8_t)FIELD(SEVRX_WINDOW_RESET, WINDOW, DROP);
    config->adapt_windows = (uint16_t)FIELD(SEVRX_ADAPT_WINDOWS_RESET, ADAPT_WINDOWS, WINDOWS);
    config->prbs31 = 0;

    config->poll_limit[SEVRX_STATE_IDLE] = POLL_SHORT_STEP;
    config->poll_limit[SEVRX_STATE_RESET] = POLL_SHORT_STEP;
    config->poll_limit[SEVRX_STATE_TRIM] = config->timeout_trim + POLL_MARGIN;
    config->poll_limit[SEVRX_STATE_ADAPT] = config->timeout_adapt + POLL_MARGIN;
    config->poll_limit[SEVRX_STATE_CHECK] = config->timeout_check + POLL_MARGIN;
}

enum sevrx_train_error sevrx_train(const struct sevrx_bus *bus, const struct sevrx_train_config *config,
                                   struct sevrx_train_result *result)
{
    struct session session = {bus, result};
    struct sevrx_train_config defaults;
    uint32_t control;
    enum sevrx_train_error error;

    memset(result, 0, sizeof *result);
    if (config == NULL) {
        sevrx_train_defaults(&defaults);
        config = &defaults;
    }

    /* identify */
    if (!read_register(&session, SEVRX_ID_ADDR, &result->id))
        return result->error = SEVRX_TRAIN_BUS;
    if (result->id != SEVRX_ID_RESET)
        return result->error = SEVRX_TRAIN_WRONG_ID;

    /* configure */
    if (!write_register(&session, SEVRX_TIMEOUT_TRIM_ADDR, PLACE(config->timeout_trim, TIMEOUT_TRIM, CYCLES)) ||
        !write_register(&session, SEVRX_TIMEOUT_ADAPT_ADDR, PLACE(config->timeout_adapt, TIMEOUT_ADAPT, CYCLES)) ||
        !write_register(&session, SEVRX_TIMEOUT_CHECK_ADDR, PLACE(config->timeout_check, TIMEOUT_CHECK, CYCLES)) ||
        !write_register(&session, SEVRX_CHECK_WORDS_ADDR, PLACE(config->check_words, CHECK_WORDS, WORDS)) ||
        !write_register(&session, SEVRX_WINDOW_ADDR, PLACE(config->window_drop, WINDOW, DROP)) ||
        !write_register(&session, SEVRX_ADAPT_WINDOWS_ADDR, PLACE(config->adapt_windows, ADAPT_WINDOWS, WINDOWS)))
        return result->error = SEVRX_TRAIN_BUS;

    /* restart training, keeping auto_start as it was */
    if (!read_register(&session, SEVRX_CONTROL_ADDR, &control))
        return result->error = SEVRX_TRAIN_BUS;
    control &= SEVRX_CONTROL_AUTO_START_MASK;
    control |= PLACE(config->prbs31 != 0, CONTROL, PRBS31) | SEVRX_CONTROL_START_MASK;
    if (!write_register(&session, SEVRX_CONTROL_ADDR, control))
        return result->error = SEVRX_TRAIN_BUS;

    /* follow, then read back whatever the logic holds */
    error = follow(&session, config);
    if (error == SEVRX_TRAIN_BUS || !read_back(&session))
        return result->error = SEVRX_TRAIN_BUS;
    if (error == SEVRX_TRAIN_OK && result->errors != 0)
        error = SEVRX_TRAIN_PRBS_ERRORS;
    else if (error == SEVRX_TRAIN_OK && !result->locked)
        error = SEVRX_TRAIN_NOT_LOCKED;
    return result->error = error;
}

const char *sevrx_train_error_name(enum sevrx_train_error error)
{
    if ((unsigned)error >= SEVRX_TRAIN_ERROR_COUNT)
        return "unknown";
    return error_names[error];
}

const char *sevrx_state_name(unsigned state)
{
    return state < sizeof state_names / sizeof state_names[0] ? state_names[state] : "unknown";
}

const char *sevrx_code_name(unsigned code)
{
    return code < sizeof code_names / sizeof code_names[0] ? code_names[code] : "unknown";
}
