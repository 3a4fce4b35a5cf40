Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan, and a second reading of the plan followed. Each finding below has its failing case, its severity, the fix taken into the design and the test or run that covers it. A finding whose covering part is not built yet is marked as waiting, and the part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Top band just above 4.0 GHz at typical, so an extracted ring 20% slow at the slow corner misses 3.3 GHz.
     - serious
     - Bands span isum 180 to 530 uA (1.85 to 5.5 GHz at typical on the schematic).
     - Waiting for the ``range`` bench at every corner and both temperature ends (schematic, then the extracted ring). The DAC span is measured at tt by ``benches/idac.spice``.
   * - 2
     - Buffer and divider input pairs copied as dummies put about 50 fF on each ring node, so the ring runs near 2.6 GHz.
     - serious
     - Pre-driver pairs in ``cml_buf`` and ``cml_div4`` keep each ring node under 15 fF, with equal dummies on the untapped stages.
     - ``benches/ring.spice`` at tt with the pre-driver loads on o1 and o3 and the dummies inside ``ring_core``, and the input capacitance measured in ``benches/cml_buf.spice`` and ``benches/divider.spice``. The ``range`` row waits for its bench.
   * - 3
     - A stacked CML latch needs 2 VBE plus a tail, over VDDA when cold.
     - serious
     - Single-level latches whose tails the clock steers through NMOS switches.
     - ``benches/divider.spice`` at tt, and once at slow and cold outside CI. The ``divider_speed`` row waits for its signoff bench.
   * - 4
     - With Ipre below Icpp the proportional mirror cuts off on pulses of one sign, damping falls to 0.57 for that sign.
     - serious
     - Ipre is 1.5 Icpp and is a copy of the DAC current.
     - ``benches/lf_prop.spice`` at tt with pump pulses of both signs. The ``model_agreement`` row waits for the model.
   * - 5
     - Calibrated at one temperature end, the loop runs out of pump compliance at the other.
     - serious
     - Drift budget of 3%, reach of at least 7% of isum beyond each clamp, control range of 0.8 V.
     - ``benches/lf_int.spice`` at tt measures the linear range of the gm stage and the reach beyond Vl and Vh. The temperature-ramp case waits for the model.
   * - 6
     - Damping and bandwidth spread past the rows when K_ICO, Cint and gmi move independently.
     - serious
     - Both pumps and the pre-bias are fixed fractions of the DAC current, so K_ICO Icp / N reduces to a fref.
     - ``benches/idac.spice`` at tt measures the three bias ratios, and ``benches/loop.py`` closes the loop with them. The damping and bandwidth rows wait for the model.
   * - 7
     - Current noise at the summing node gave about 13 ps against the 6 ps row.
     - serious
     - isum of 300 uA with 90 uA V of degeneration on every device carrying it, 10 kHz filters on the bias gate lines.
     - Waiting for the model's noise budget (``random_jitter``).
   * - 8
     - A cleared window count lets a loop 2.3% off frequency keep its lock flag.
     - serious
     - Running count difference, never cleared while the loop runs.
     - Waiting for the logic bench.
   * - 9
     - A dead feedback clock hangs the count handshake and freezes the lock flag.
     - serious
     - Each handshake times out after 8 ref/2 cycles.
     - Waiting for the logic bench and the C bring-up test.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A 20 us start-up wait against bias filters below 10 kHz leaves the band current well short during the search, so it picks a band too high and the loop cannot pull back.
     - serious
     - ``bgr`` and ``idac`` take a ``settle`` input that shorts their filter resistors. The sequencer must hold it during the wait and release it before the search.
     - ``benches/bias_startup.spice`` at tt, slow and fast: with ``settle`` high for the first 10 us, isum is within 0.1% of its final value at 20 us. With ``settle`` held low the DAC is still off at 20 us. The sequencer and the model's cold start wait for the logic and the model.
   * - 2
     - A ring 20% slow after extraction needs 375 uA at 3.125 GHz, so the reach beyond a clamp sized for 300 uA runs out as temperature and supply drift after calibration.
     - serious
     - gmi is 100 uS and Cint 12.5 pF, scaled together so the bandwidth stays, and the clamp points leave at least 0.3 V (30 uA) of linear range beyond each of them.
     - ``benches/lf_int.spice`` at tt, slow and fast measures the linear range left beyond Vl and Vh (0.34 V or more). The compliance row, with the target at the band's edge in both ramp directions and at both pin extremes, waits for the model.
   * - 3
     - Stopping the feedback counter for each window lets synchroniser errors of one count add up into a false loss of lock.
     - serious
     - The lock detector samples a free-running Gray-coded feedback counter in the reference domain and never stops it, so a sampling error stays within one count.
     - Waits for the logic and its bench, which must include a case with the window edge at the synchroniser's sampling instant.
