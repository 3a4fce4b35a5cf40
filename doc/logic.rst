Calibration and lock logic
==========================

The logic (``rtl/pll_logic.sv`` and ``rtl/pll_fb_counter.sv``) runs on the 156.25 MHz
reference. It holds the start-up wait, the open-loop band search, the lock detector
and a register block of four 8-bit registers. A small second clock domain on
``fb_clk`` holds the feedback counter alone. Every decision is taken once per ref/2
cycle (12.8 ns), which we call a tick below.

Design
------

Start-up
~~~~~~~~

After reset the sequencer waits exactly 3125 reference cycles (20 us) with ``settle``
high, so the filters of ``bgr``, ``idac`` and the swing reference in ``ring_bias``
charge through their bypass. During the wait and while idle, ``clamp_lo`` is held and
both pumps are off, so the ring runs at the low clamp of band 0. Calibration begins
on a write of ``start``. A start written during the wait is kept and taken up when the
wait ends, and one written later restarts calibration from band 0 whatever the state.

``settle`` stays high through the whole search and falls on the cycle that releases
the clamps for tracking, one reference cycle before ``cp_en`` rises. Every band step
moves the swing reference by 3.3 to 7.5 mV at slow, and its filter (26 us) would
otherwise lag through the following windows. A search started again by ``auto_recal``
raises ``settle`` again until it ends.

Feedback count
~~~~~~~~~~~~~~

One free-running 10-bit counter of feedback/2 cycles runs in the ``fb_clk`` domain
and is Gray-coded there. Its register is copied into the reference domain through a
two-flop synchroniser on every reference cycle, and the binary value is sampled on
every tick. A count over any window is the difference of two samples, so neither the
band search nor the lock detector needs a handshake, and nothing in the reference
domain waits on ``fb_clk``.

- A sample taken while the Gray code moves is either the old or the new count, so
  each sample is within one count and the error never accumulates.
- The counter runs on the falling edge of ``fb_clk``. In lock the rising feedback
  edge sits on the rising reference edge, so the count then changes half a period
  away from the sampling edge.
- With 10 bits a ring three times too fast gives 384 counts in a search window, well
  short of the 1024 at which it would alias.
- A count that has not moved for 8 ticks is taken as a dead ring or divider.

Band search
~~~~~~~~~~~

The search starts at band 0. For each band the control voltage is clamped high,
the count over 128 ticks (1.64 us, 0.8% a count) is compared with 128, and the band
is stepped up while the ring is slow. When the ring is not slow at the high clamp,
the clamp moves low and the ring must not be fast there. A window is slow below 128
counts and fast above it. A count of exactly 128 is within the resolution and is
treated as neither.

Both pumps are off through the whole search, because the proportional path would
otherwise pull the measured frequency toward the target.

The search ends with ``cal_fail`` when the ring is fast at the low clamp, when band
31 is still slow at the high clamp, or when the count stops moving. Otherwise it
sets ``cal_done``, releases the clamp and enables both pumps.

Each window is preceded by a settling time. We allow 16 ticks (205 ns) after a band
step, where only the DAC and the ring move, and 48 ticks (614 ns) after the clamp
moves, since ``lf_int`` takes up to 454 ns to settle a clamp change at the slow
corner.

=====================================  ===============================
Phase                                  Time
=====================================  ===============================
start-up wait                          20.0 us
one band step (16 + 128 ticks)         1.84 us
first step at the high clamp           2.25 us
check at the low clamp (48 + 128)      2.25 us
worst search, band 31 slow             59.4 us
acquisition to lock (loop settled)     8 windows, 6.6 us at least
=====================================  ===============================

Lock detector
~~~~~~~~~~~~~

The detector keeps the difference between the sampled feedback/2 count and a
ref/2 count. Neither count is ever cleared while the loop runs, so a small
frequency error and every slipped cycle add up in the difference.

- Lock is declared when the difference has stayed within a span of one count, on
  every tick, for 8 windows of 64 ticks. That is a frequency error under 0.2%.
  Any larger move starts the 8 windows again.
- Once locked, a move of 2 counts from the value at lock, or a count that has not
  moved for 8 ticks, drops ``lock`` and sets ``lost_lock``.
- ``lost_lock`` stays set until a 1 is written to it.
- With ``auto_recal`` set, a loss of lock starts the band search again from band 0,
  without the start-up wait. Otherwise the detector starts over and can declare
  lock again on the same band.

A slipped feedback cycle is half a feedback/2 count, so four slipped cycles, in one
burst or spread out, raise ``lost_lock``.

Analog controls
~~~~~~~~~~~~~~~

``clamp_lo``, ``clamp_hi`` and ``cp_en`` are registered and break before they make.
A clamp is asserted only one reference cycle after the other clamp and the pumps are
off, and the pumps are enabled only one cycle after both clamps are released.
``lf_int`` shorts its two clamp taps when both clamps are on, so they are never
asserted together.

Ports
-----

============================  ====  ===============================================
Port                          Dir   Function
============================  ====  ===============================================
clk                           in    reference clock, 156.25 MHz
rst_n                         in    asynchronous reset, active low
fb_clk                        in    feedback clock from ``tspc_div45``
reg_sel, reg_write            in    register access, sampled on the rising clock edge
reg_addr[1:0]                 in    register address
reg_wdata[7:0]                in    write data
reg_rdata[7:0]                out   read data of the addressed register while reg_sel is high, 0 otherwise
band[4:0]                     out   band code to ``idac``
nsel                          out   1 selects N = 20, 0 selects N = 16
clamp_lo, clamp_hi            out   hold the control voltage at Vl or Vh
cp_en                         out   enables both charge pumps
lock                          out   lock flag
settle                        out   shorts the bias filters, high from reset until the loop tracks
============================  ====  ===============================================

Reset is asserted asynchronously and released through a two-flop synchroniser in
each clock domain. A register write in the first two reference cycles after
``rst_n`` rises is lost. Read data follows ``reg_addr`` in the same cycle.

Registers
---------

=======  ========  =====  =====================================================
Address  Register  Bits   Field
=======  ========  =====  =====================================================
0        CTRL      0      start: write 1 to start calibration, reads 1 until taken up
0        CTRL      1      nsel: 0 for N = 16, 1 for N = 20
0        CTRL      2      band_override: use the BAND value and skip the search
0        CTRL      3      auto_recal: restart calibration on a loss of lock
1        BAND      4:0    write: override value; read: band in use
2        STATUS    0      locked
2        STATUS    1      cal_done
2        STATUS    2      cal_fail
2        STATUS    3      lost_lock, sticky, write 1 to clear
2        STATUS    6:4    state (table below)
3        COUNT     7:0    feedback/2 count of the last search window, saturated at 255
=======  ========  =====  =====================================================

Unused bits read 0 and writes to them are ignored. STATUS bits other than
``lost_lock`` and the whole of COUNT are read only. With ``band_override`` set,
``band`` follows the written value at once, and a start sets ``cal_done`` and
enables the pumps without a search. N must be set before calibration starts, since
the search counts against the target of the selected ratio.

=====  ===========  ===============================================
State  Name         Meaning
=====  ===========  ===============================================
0      WAIT         start-up wait
1      IDLE         waiting for start, clamped low
2      SETTLE_HIGH  clamped high, settling
3      COUNT_HIGH   clamped high, counting
4      SETTLE_LOW   clamped low, settling
5      COUNT_LOW    clamped low, counting
6      TRACK        loop closed, lock detector running
7      FAIL         calibration failed, clamped low
=====  ===========  ===============================================

Implementation notes
--------------------

- The ``fb_clk`` domain holds the counter, its Gray register and its reset
  synchroniser, all on the falling edge. The flow must time it at the highest
  feedback rate that the search can see, about 225 MHz (the 900 MHz to which
  ``tspc_div45`` is designed, divided by 4).
- The 10-bit Gray bus from ``pll_fb_counter`` into the first synchroniser stage
  needs a maximum delay of one reference period, so that its bits arrive in order.
  It is otherwise a false path.
- The RTL passes Verilator lint with ``-Wall`` and no waivers. Yosys reads it with
  ``read_slang`` without a warning and synthesises it to generic cells, and
  ``check -assert`` passes.

Verification
------------

The testbench (``tb/logic_tb.sv``) closes the logic around a behavioural loop
written in SystemVerilog (``tb/loop_model.sv``). The same RTL also runs inside the
ngspice model through d_cosim for the lock time row, as described in the note *Cold
start of the model with the logic*.

The loop model is kept simple on purpose:

- 32 bands with a step of 3.79% (six steps make the ratio of 3.125 to 2.5 GHz), band
  0 at 1.836 GHz at its low clamp, and clamp points 1.8 band steps apart.
- The loop reaches 7% of frequency beyond each clamp.
- With a clamp asserted the control moves to it with a 100 ns time constant. With
  ``cp_en`` high and no clamp the frequency settles to N times the reference with a
  0.6 us time constant.
- Once within 0.2% of the target the feedback edges are placed on the reference
  grid, as the phase detector holds them, 30 ps after the reference edge.
- The feedback clock is divided by 16 or 20 as ``nsel`` selects, and the bench can
  scale every band, stop the feedback clock and drop feedback pulses.

The expected bands are 7 at N = 16 and 13 at N = 20, half a band step inside the
decision points of the search. The bench counts every failed check and prints
``failures = N`` last. It runs as ``bash tb/run_logic_bench.sh``, which lints and
synthesises the RTL first, builds the bench with Verilator (``--binary --timing``)
into ``build/logic_bench/`` and fails when any of these steps fails.

Every case starts from reset. Besides its own checks, each case checks that the two
clamps are never on together, that ``cp_en`` is never high with a clamp, and that
each band of the search is held for its settling time and window.

.. list-table::
   :header-rows: 1
   :widths: 18 70 12

   * - Case
     - What it checks
     - Result
   * - registers
     - Reset value, write and read back of every register and field, ignored bits, read data with reg_sel low, the 20 us wait, settle still high in IDLE, no search without start, start taken up from IDLE.
     - pass
   * - lock_n16, lock_n20
     - Start written during the wait, search to band 7 and 13, COUNT at the low clamp, lock within 15 us of cal_done and 200 us of reset, lock held for 30 us.
     - pass
   * - settle
     - N = 20 from reset to lock: settle never low before TRACK, falls on the cycle the last search window ends and no later than cp_en rises, and stays low in TRACK for 10 us after lock.
     - pass
   * - ring_slow
     - Every band scaled by 0.45: cal_fail on band 31 within 65 us.
     - pass
   * - ring_fast
     - Every band scaled by 3: cal_fail on band 0, COUNT saturated.
     - pass
   * - stop_search
     - Feedback clock stopped on band 5: cal_fail within 1 us.
     - pass
   * - stop_lock
     - Feedback clock stopped in lock: lock falls within 0.5 us, lost_lock is set and cleared by writing 1, a new start fails.
     - pass
   * - slip
     - Two slipped cycles keep lock, two more 10 us later raise lost_lock, lock is declared again and lost_lock stays set.
     - pass
   * - slip_recal
     - Four slipped cycles with auto_recal: the search runs again and the loop locks on band 13.
     - pass
   * - shortfall
     - The bands drift down over 40 us until the loop sits 0.5% short at the end of its reach. Lock holds while the loop tracks, then falls, and is not declared again within 40 us.
     - pass
   * - shortfall_recal
     - The same at N = 16 with auto_recal: the search runs again and the loop locks on band 9 or 10.
     - pass
   * - pinned
     - Counting edge of the feedback clock 1 ps either side of the sampling edge at random, on the ticks that the count uses, for 60 windows in lock: no loss of lock while the count difference moved 1879 times.
     - pass
   * - override
     - Override band 13: no high clamp, cal_done at the end of the wait, lock, and band follows a new override value.
     - pass

The search time printed by each case is counted from the end of the wait, which the
bench takes from the sequencer's state, since ``settle`` no longer marks it.

The whole bench simulates about 1 ms of the loop. It takes 30 to 45 s of CPU, nearly
all of it in the Verilator build (two jobs), and under 1 s to run.

Reset test
~~~~~~~~~~

``tb/logic_reset_tb.sv`` runs in Icarus Verilog (``-g2012``). It drives every input,
with both clocks running and reset applied, and counts the outputs and the read data
of each register that hold x or z, once in reset and once 20 cycles after release.
It prints ``unknown_outputs = N`` and runs as ``bash tb/run_logic_reset.sh``. It reads
0 and takes well under 1 s.

Planted fault
~~~~~~~~~~~~~

``tests/faults/band_search_sign.patch`` makes the search step up on the wrong sign of
the count difference at the high clamp. The bench then reads ``failures = 68``. The
search stops on band 0 at both ratios, so the loop never locks, and a ring that is
fast on every band is stepped through to band 31.

Design failures
---------------

- The first sequencer dropped ``settle`` at the end of the 20 us wait, so the swing
  reference's filter was active through the search. A replay of the search's band steps
  on ``ring_bias`` at slow left the replica drop up to 7.5 mV short, and the ring ran up
  to 1.2% fast (1.5 counts of a window), enough to end the search a band early in about
  one search in three (Design review, Review of the repairs, G1). ``settle`` now stays high until the loop tracks. The
  ``settle`` case fails on the old sequencer (3 failed checks, two of them its own and
  one in ``registers``).
