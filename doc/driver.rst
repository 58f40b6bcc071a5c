C training code
===============

The lane is brought up by firmware through the logic's registers alone. The
logic's sequencer does the work itself (reset, trim, adapt and check, each with
its own cycle limit and rail detector), so the C code in ``driver/`` only
configures it, restarts training, follows ``STATUS.state`` until done or fail,
and reads back every code. It never touches a code while training runs. Every
address, mask and shift comes from ``c/sevrx_regs.h``, which is generated from
``rtl/registers.txt`` together with the SystemVerilog package and the twin's map,
so the firmware cannot drift from the RTL.

The caller supplies the bus as two functions and a context pointer. The code is
plain C11 with no allocation, no clock and no library call beyond ``memset``.
Every wait is a poll limit counted in bus reads, never in seconds.

Building and linking
--------------------

``make driver`` builds ``build/driver/libsevrx_train.so`` with gcc
(``-std=c11 -O2 -Wall -Wextra -Werror -fPIC``). Firmware can instead compile
``driver/sevrx_train.c`` into its own image with ``-Ic`` so that the generated
header is found. A minimal caller looks like this:

.. code-block:: c

   static int my_read(void *context, uint32_t address, uint32_t *value);
   static int my_write(void *context, uint32_t address, uint32_t value);

   struct sevrx_bus bus = {my_read, my_write, &my_port};
   struct sevrx_train_config config;
   struct sevrx_train_result result;

   sevrx_train_defaults(&config);
   if (sevrx_train(&bus, &config, &result) != SEVRX_TRAIN_OK)
       log("lane: %s in %s", sevrx_train_error_name(result.error), sevrx_state_name(result.step));

A bus function returns 0 on success. Anything else ends the bring-up with the
error ``bus``.

API
---

==================================== =============================================================================================
Function                             Purpose
==================================== =============================================================================================
``sevrx_train_defaults(config)``     fills the configuration with the register reset values and poll limits
``sevrx_train(bus, config, result)`` brings the lane up, fills ``result`` and returns its error (a NULL config takes the defaults)
``sevrx_train_error_name(error)``    the error's name, for example ``rail``
``sevrx_state_name(state)``          the name of a ``SEVRX_STATE_*`` value, ``unknown`` past ``fail``
``sevrx_code_name(code)``            the name of a ``SEVRX_CODE_*`` value, ``unknown`` past ``trim_error``
==================================== =============================================================================================

The configuration is written to the registers of the same name before the
restart.

================= ======================================================================= ==============================
Field             Default                                                                 Meaning
================= ======================================================================= ==============================
``timeout_trim``  4096                                                                    ``TIMEOUT_TRIM``, core cycles
``timeout_adapt`` 16384                                                                   ``TIMEOUT_ADAPT``, core cycles
``timeout_check`` 4096                                                                    ``TIMEOUT_CHECK``, core cycles
``check_words``   1024                                                                    ``CHECK_WORDS``
``window_drop``   3                                                                       ``WINDOW.drop``
``adapt_windows`` 512                                                                     ``ADAPT_WINDOWS``
``prbs31``        0                                                                       ``CONTROL.prbs31``
``poll_limit[s]`` 64 in idle and reset, the step's time-out + 64 in trim, adapt and check STATUS reads allowed in step s
================= ======================================================================= ==============================

Every bus read takes at least one core cycle, so a poll limit of the step's
own time-out plus 64 reads lets the sequencer report its time-out first. The
driver's limit is there for a logic whose clock has stopped. Note that
``sevrx_train_defaults`` derives the poll limits from the default time-outs, so
a caller who raises a time-out should raise its poll limit too.

The result holds the error, the step in which bring-up ended, the failing
code, path and rail from ``STATUS``, the ``ID`` read, the last ``STATUS``
word, ``CYCLES``, ``ERRORS``, ``STATUS.locked``, the number of bus reads, and
for each path (index 0 even, 1 odd) h1, h2, O, L, both trims and the error
polarity. Codes are read back after every outcome except ``wrong_id`` and
``bus``, so a failed training still shows where each code stood.

Bring-up sequence
-----------------

1. Read ``ID`` and stop with ``wrong_id`` unless it reads ``SRX1`` (0x53525831).
2. Write ``TIMEOUT_TRIM``, ``TIMEOUT_ADAPT``, ``TIMEOUT_CHECK``,
   ``CHECK_WORDS``, ``WINDOW`` and ``ADAPT_WINDOWS``.
3. Read ``CONTROL`` and write it back with ``start`` set, ``auto_start``
   kept and ``prbs31`` from the configuration. This restarts training from the
   reset step even when the logic has already trained after its own reset.
4. Read ``STATUS`` until the state is done or fail. The first read after the
   start must show idle, reset or trim, because a later state could be the end
   of the earlier training. The state must never move backwards, and each step
   has its own poll limit.
5. Read ``CODES_E``, ``TRIMS_E``, ``CODES_O``, ``TRIMS_O``, ``CYCLES`` and
   ``ERRORS``. A training that ends done must also show no PRBS errors and a
   locked checker.

Errors
------

=================== ======================================================================================================================
Name                Meaning
=================== ======================================================================================================================
``none``            trained, locked and no PRBS errors
``bus``             a bus function returned non-zero
``wrong_id``        ``ID`` did not read ``SRX1``, and nothing was written
``no_restart``      the first ``STATUS`` after the start showed adapt, check, done or fail
``rail``            a code held at its rail with one-sided votes, named by ``fail_code``, ``fail_path`` and ``fail_rail``
``timeout``         the sequencer's own cycle limit ran out in ``step``
``poll_limit``      our poll limit ran out in ``step``
``prbs_errors``     the check step counted PRBS errors, or ``ERRORS`` was not zero after done
``not_locked``      done, but the checker was not locked
``state_backwards`` the state went back to an earlier step
``state_unknown``   the state field held 7
``bad_status``      ``STATUS`` contradicts itself, for example fail with reason none, a rail with no code, or a reason while training runs
=================== ======================================================================================================================

Python binding and model bus
----------------------------

``sevrx/driver.py`` loads the library through ctypes. ``train(bus, config)``
takes any object with ``read(address)`` and ``write(address, value)`` and
returns a ``Bringup`` with names in place of numbers. An exception raised by
the bus becomes the error ``bus`` with the exception's text in
``bus_error``, because a ctypes callback cannot pass it to C.

``ModelBus`` serves the registers from the logic's twin closed around a
``BitModel``, with the same word pipeline as ``twin.run_closed_loop``. The
simulator stands still while the C code runs between bus calls, so the core
clock advances only during an access, by the edges that the same access takes
on the RTL bus in ``bench/logic/driver_loop.py``. A read takes three edges and
samples the register on the first. A write takes two and lands on the second.
With ``freeze_in`` the core clock stops for good once the sequencer reaches a
given state, which is how the poll limit is tested.

Cases and results
-----------------

The ``driver`` bench runs the cases below. It has no corners, and its rows
``driver_failures`` and ``driver_cases`` are held at tt. The figures are
from ``signoff sim signoff/sevrx.toml driver`` on commit 7765c0e, which took
18.7 CPU-s. The model cases use the committed characterisations
``bench/logic/params_*.json`` at seed 1, and training time is ``CYCLES`` at
375 MHz.

=================== =========================================================================== =================================
Case                Expected                                                                    Result
=================== =========================================================================== =================================
bringup_tt          none, codes read back equal to the twin's, no PRBS errors                   pass, 5.55 us, 703 reads
bringup_ss_hot      as at tt                                                                    pass, 6.92 us, 874 reads
bringup_ss_cold     as at tt                                                                    pass, 5.55 us, 703 reads
bringup_ff_cold     as at tt                                                                    pass, 6.92 us, 874 reads
offset_beyond_range -250 mV on the odd path against a reach of 167 mV, ``rail:offset:o:-``      pass, in trim, odd O at -63
level_beyond_range  321 mV main cursor (127 codes are 214 mV), ``rail:level`` at the upper rail pass, ``rail:level:e:+`` in adapt
sequencer_timeout   ``TIMEOUT_ADAPT`` of 100 cycles, ``timeout:adapt``                          pass
poll_limit          core clock stopped in adapt, ``poll_limit:adapt``                           pass, after 16,468 reads in all
rtl_tt              none on the RTL, with codes, cycles and reads equal to the twin's           pass, 5.55 us, 703 reads
=================== =========================================================================== =================================

At tt the even path trained to h1 10, h2 -2, O 0 and L 57, and the odd path
to h1 8, h2 -2, O 0 and L 58, with every trim at 32 because the committed
characterisations carry no slicer offset.

The RTL case runs the same library inside the cocotb harness in Verilator (the
build of ``make rtl``). The C code runs in a thread started by
``cocotb.task.bridge``, and each bus call is a coroutine run through
``cocotb.task.resume``, while a background coroutine feeds the model's words
to the demux inputs on every core cycle as ``closed_loop.py`` does. The C
code on the RTL and on the twin agree on every code, on ``CYCLES`` and on the
number of reads, and the codes read over the bus equal those on the lane
pins. Against ``sevrx.cosim.train`` at the same seed one code differs (odd h2
is -2 against -3). This is expected, because the C code restarts training
about 20 core cycles after the logic's own start, so the model's PRBS and
noise reach the restarted sequencer at a different phase. Replaying the C code's bus
writes on the same edges through ``cosim.train`` gives exactly our codes and
cycle count, and the bench checks that too. The RTL case took 3.3 CPU-s of
simulation.

``tests/test_driver.py`` covers the same model cases, a bus that returns a
wrong ID, garbled and contradictory ``STATUS`` words, a state that moves
backwards, PRBS errors, a bus that raises, the signed read-back of both paths,
and one RTL run, in about 12 s.
