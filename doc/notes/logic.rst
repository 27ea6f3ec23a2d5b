Lane logic
==========

``rx_logic`` runs the lane's two loops in order, selects the rate and band, turns the deserializer's
20-bit words into 40-bit words in serial order, and checks PRBS7 or PRBS31 on them. It is synthesisable
SystemVerilog in ``rtl/`` and maps onto the kit's standard cells (``make logic-synth`` reads it with
``read_slang`` and writes a netlist of about 47,000 um2 at the typical corner, 569 flip-flops).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Clock
     - Use
   * - ``refclk``
     - in
     -
     - 135 MHz reference, clocks the sequence and the register bus
   * - ``rst_n``
     - in
     - asynchronous
     - reset, released in each clock domain by its own two-flop synchroniser
   * - ``divclk``
     - in
     -
     - divided ring clock, counted against ``refclk``
   * - ``wclk``, ``des[19:0]``
     - in
     - ``wclk``
     - deserializer word, captured on the falling edge of ``wclk``
   * - ``rclk``
     - in
     -
     - ``wclk`` divided by 2
   * - ``rate[1:0]``, ``band[2:0]``, ``icp[2:0]``
     - out
     - ``refclk``
     - rate (0 = 1.62, 1 = 2.7, 2 = 5.4 Gb/s), one-hot band (``band[2]`` the 2.7 GHz band), phase pump code
   * - ``pfd_en``, ``pd_en``, ``filter_rst``
     - out
     - ``refclk``
     - frequency loop on, phase loop on, loop filter held at VSS
   * - ``word[39:0]``
     - out
     - ``rclk``
     - received word, ``word[0]`` the oldest bit
   * - ``lock``, ``fail``
     - out
     - ``refclk``
     - status
   * - ``reg_addr[3:0]``, ``reg_wdata[31:0]``, ``reg_we``, ``reg_rdata[31:0]``
     - in, out
     - ``refclk``
     - register bus, written on the edge that sees ``reg_we``, read one cycle after the address

Sequence
--------

DIVCLK runs at 135 MHz at every rate once the ring is on frequency, so a window of 1024 reference cycles
(7.585 us) counts 1024 DIVCLK cycles at lock. The states are:

.. list-table::
   :header-rows: 1

   * - State
     - Lane controls
     - Leaves when
   * - Reset
     - ``filter_rst`` high, both loops off
     - 256 reference cycles (1.9 us) have passed, which covers the filter's 1.44 us reset at tt. The
       window counter restarts on the way into Acquire.
   * - Acquire
     - ``pfd_en`` high
     - four consecutive windows count 1023 to 1025 (1000 ppm), which hands over to Track. At the end of
       the twelfth window without a hand-over, the first time-out goes back to Reset and sets the retry
       flag, and the second goes to Fail.
   * - Track
     - ``pd_en`` high
     - a window counts outside 1022 to 1026 (2000 ppm), which clears ``lock`` and returns to Acquire
       with no filter reset and a fresh pair of tries. ``lock`` rises 512 reference cycles (3.8 us) after
       the hand-over, once the phase loop has settled.
   * - Fail
     - ``filter_rst`` high, both loops off, ``fail`` high
     - a write to RATE or BAND restarts the lane

A write to RATE or BAND, in any state, clears ``lock``, ``fail`` and the retry flag and starts again at
Reset. Every register keeps its value. The filter reset and the two loop enables are registered from the
next state, so they never overlap and never glitch.

Registers
---------

Unused addresses read 0, and writes to them are ignored.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Access
     - Reset
     - Use
   * - 0
     - RATE
     - [1:0] rate
     - read, write
     - 2
     - a write restarts the lane, and a write of 3 is ignored
   * - 1
     - BAND
     - [2:0] band, [4] override
     - read, write
     - 0
     - with [4] set, ``band`` takes [2:0] (one-hot) instead of the rate's band, and a write restarts the lane
   * - 2
     - PUMP
     - [2:0] code, [4] override
     - read, write
     - 0
     - with [4] set, ``icp`` takes [2:0] instead of the band's default
   * - 3
     - PRBS
     - [1:0] pattern, [4] generate
     - read, write
     - 0
     - pattern 0 off, 1 PRBS7, 2 PRBS31 (3 reads as 0). With [4] set, ``word`` carries the generator
       instead of the received data.
   * - 4
     - ERRORS
     - [31:0] count
     - read, write
     - 0
     - bit errors since the last clear, saturating. A write clears it.
   * - 5
     - STATUS
     - [0] lock, [1] fail, [2] PRBS in sync, [5:4] state, [6] retry used
     - read
     - 0
     - state 0 Reset, 1 Acquire, 2 Track, 3 Fail
   * - 6
     - COUNT
     - [13:0] count
     - read
     - 0
     - DIVCLK count of the last window

The default pump codes are 1 in the 2.7 GHz band, 3 in the 1.35 GHz band and 1 in the 0.81 GHz band
(``ICP_BAND2``, ``ICP_BAND1`` and ``ICP_BAND0``). They centre the lane model's jitter transfer bandwidth
in its window at the four corners, with the detector and pump measured at each band's own code (see
the lane model notes). Use PUMP to set another code for a test. The lane's figures hold only at the
default codes.

Gearbox
-------

DES changes just after the rising edge of ``wclk``, so the logic captures it on the falling edge and
pairs two words on ``rclk``, which rises with ``wclk``. This gives the transfer from ``wclk`` to ``rclk``
half a ``wclk`` cycle. The older word fills ``word[19:0]`` and the newer ``word[39:20]``.

Within a 20-bit word, stage 4 of every shift register holds its stream's oldest bit. Each stage gives
four bits in serial order, so a word is read as follows:

.. list-table::
   :header-rows: 1

   * - Serial position in a stage
     - Stream
     - DES bits, stage 4 to stage 0
   * - 0 (oldest)
     - even B
     - 14, 13, 12, 11, 10
   * - 1
     - odd B
     - 19, 18, 17, 16, 15
   * - 2
     - even A
     - 4, 3, 2, 1, 0
   * - 3 (newest)
     - odd A
     - 9, 8, 7, 6, 5

``word[0]`` to ``word[3]`` are therefore DES[14], DES[19], DES[4] and DES[9] of the older word, and
``word[4]`` is DES[13]. The same order is used by the lane bench and the lane model.

The dividers' start state moves the word boundary within the serial stream by whole bit pairs, but every
word still holds 40 consecutive bits. The PRBS checker seeds itself from the received words and so
finds the alignment at any boundary, and STATUS[2] shows that it has.

PRBS checker
------------

The checker predicts each word from the last 31 bits of the previous one. After four words that match
exactly (and are not all zero), it loads its own reference from the received bits and then runs free,
so that a wrong bit counts once and does not spread through the recurrence. Four words in a row with 8 or
more wrong bits put it out of sync, and it searches again. A word can add up to 40 to the count.

Clock-domain crossings
----------------------

.. list-table::
   :header-rows: 1

   * - Signal
     - From, to
     - Scheme
   * - DIVCLK count
     - ``divclk``, ``refclk``
     - 14-bit Gray counter registered in its own domain, two-flop synchroniser, then converted to binary
   * - DES
     - ``wclk`` falling, ``rclk``
     - half a ``wclk`` cycle, timed by the flow
   * - Error count
     - ``rclk``, ``refclk``
     - snapshot under a four-phase request and acknowledge, with two-flop synchronisers on both handshake
       lines. ``refclk`` requests again as soon as the last snapshot is taken, so ERRORS trails the count
       by about ten reference cycles.
   * - PRBS mode and clear
     - ``refclk``, ``rclk``
     - sent with each request and held until it is acknowledged
   * - PRBS in sync
     - ``rclk``, ``refclk``
     - two-flop synchroniser
   * - ``rst_n``
     - each domain
     - asserted at once, released after two edges of the domain's clock

Because of the reset synchronisers, the register bus must wait at least two ``refclk`` cycles after
``rst_n`` rises. A write in those cycles is lost.

Benches
-------

``make logic`` builds every logic bench under ``build/logic``. ``tb/logic_bench.sh PARAMETERS`` is the
``logic_bench`` bench. It closes ``rx_logic`` in Verilator around the lane model's ``LaneLoop`` with data
300 ppm off the reference and a step of 0.1 ns, and prints ``failures`` and ``cases``. Until the blocks bench writes a
parameter file for each corner, it reads ``tests/cases/lane_params_typical.txt``.

.. list-table::
   :header-rows: 1

   * - Case
     - Checks
   * - Lock at 5.4, 2.7 and 1.62 Gb/s
     - filter held first, no overlap of filter reset and loops, lock with the model's phase loop tracking,
       band and pump code of the rate, last window within 2000 ppm
   * - Ring that can't reach its target
     - ring scaled to 0.6, fail after two tries of 12 windows, one filter reset between them, then stopped
   * - Rate write in Track
     - lock cleared at once, registers kept, relock at 2.7 Gb/s
   * - Band override write in Fail
     - the 0.81 GHz band can't reach 1.35 GHz, so fail is set, and clearing the override relocks
   * - Frequency step
     - data stepped 4000 ppm drops lock, and stepping back relocks
   * - PRBS7 and PRBS31
     - zero errors in 10 us of clean words, exactly 40 for 40 injected errors read through the handshake
       while they arrive, words and generator in serial order
   * - Gearbox
     - each of the 20 divider start states gives words in serial order, checker in sync, no errors
   * - Registers
     - reset values, fields, overrides, read-only registers

``tb/lock_run.sh PARAMETERS RATE`` prints ``lock_RATE_us`` (RATE is r540, r270 or r162), the time from
reset to ``lock`` with data 300 ppm off. Lock counts only while the model's phase loop tracks the data. If
the lane does not lock within 200 us, the runner prints ``unlocked_RATE_us`` (the span) and the state in which
the logic ended, and exits 0, so the blocks bench can report the miss (see Lock runs in the lane model
notes). It exits non-zero on a bad parameter file or rate. With the typical parameters each rate locks
in 43.7 us: one window while the ring settles, four good windows, and the 3.8 us settling time.

Both programs stop with a non-zero exit if they run longer than their time limit (300 s for the bench,
60 s for the lock runner), so a lane model that stops advancing fails the run instead of hanging it.

``tb/logic_reset.sh`` is the ``logic_reset`` bench. It runs ``rx_logic`` in Icarus with unrelated clocks,
asserts reset, releases it after 100 ns and runs 3000 reference cycles while it reads every address. It
looks at all 85 output bits 0.1 ns after every clock edge and prints ``unknown_outputs`` and
``outputs_checked``.

The planted fault ``tests/faults/logic_retry_cleared.patch`` clears the retry flag with the window
counters at each filter reset, so a time-out retries forever. Applied to a copy, it leaves the logic bench
with 2 failures (both calibration failure cases).

Problems met
------------

Register writes lost after reset
   The first bench wrote RATE in the second ``refclk`` cycle after reset, while the register domain was
   still held by its synchroniser, so every lane ran at 5.4 Gb/s. The bench now waits four cycles.

Gearbox order
   With the stream order odd B, even B, odd A, even A, the gearbox case failed at all 20 divider start
   states on words that the lane model builds in the order even B, odd B, even A, odd A. The logic now
   uses the latter, which the lane bench also uses.

Unknown outputs at the start of the reset test
   With ``rst_n`` low from time zero, Icarus saw no falling edge, so the asynchronous resets waited for
   the first clock edge and 45 output bits read unknown until then. The test now starts with ``rst_n``
   high and asserts it after 1 ns, which gives the asynchronous resets the edge that Icarus needs.

Lane model stuck on a clock edge
   With the model's hand-written parameters (duty cycle 50.5%), ``LaneLoop::advance`` never returned.
   After a falling CK edge the ring phase sat exactly on the edge's threshold, which rounding put below
   the duty cycle, so the model took the same edge again with a step of zero. Parameter files with a
   duty cycle of exactly 50% do not meet it. The model's edge search now keeps the next edge's phase and
   direction as state (see the model notes), and the benches still stop at their time limit.

C library header hidden by the model
   ``model/signal.h`` hides the C library's ``signal.h`` from any file compiled with ``-Imodel``, which
   broke ``<csignal>`` in the harness. The logic's makefile gives ``model/`` with ``-iquote``.

BAND read back 4 after reset
   The override value was reset to the 2.7 GHz band while its enable was off. It now resets to 0.

Detector gain missing from the typical parameters
   The lane model gained the key ``pd_gain`` (the detector's gain against an ideal Hogge detector) after
   ``tests/cases/lane_params_typical.txt`` was written, so the logic bench stopped with exit 2 in the
   first whole CI run. The file now carries the blocks bench's tt value, 0.85.
