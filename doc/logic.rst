Calibration and lock logic
==========================

The logic is not built yet. These rules come from the review and bind its design.

- The sequencer holds ``settle`` high through the start-up wait, so the bias filters of ``bgr`` and ``idac`` settle within it, and releases it before the band search starts.
- The lock detector samples a free-running Gray-coded feedback counter in the reference clock domain. The counter is never stopped for a read, so a sampling error stays within one count and cannot accumulate.
- ``clamp_lo`` and ``clamp_hi`` are never asserted together. ``lf_int`` shorts its two clamp taps in that state.
- Each count handshake times out after 8 ref/2 cycles, setting ``cal_fail`` during the search and ``lost_lock`` once locked.
