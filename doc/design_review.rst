Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. A second
reading of the plan found three more cases (rows A to C). Each row gives the failing case, its severity, the
fix or the reason for none, and the test or run that covers it. A row whose part is not built yet says so and
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A 5-bit coarse bank can't cover 5.5 to 6.5 GHz at every crossing, since the same-code spread S between
       ss/0.665 V and ff/0.735 V is about as large as the bank's range.
     - serious
     - 6-bit coarse bank sized from the measured spread, f(0)/f(63) at least 1.3 S.
     - S measured with the oscillator at codes 0 and 63 at ss/0.665 V and ff/0.735 V at both temperatures
       (see `Oscillator spread`_); rows dco_low_end, dco_high_end and dco_band_overlap of the dco bench.
   * - 2
     - Band search can end a band or more away, and loss of lock never searches again.
     - serious
     - Last two search steps over 128 cycles, band walking in acquisition, loss of lock and a write of N
       return to band search.
     - Open: band search and loss of lock are not built (pending ``band_search``, ``lol_detect``). The
       sequencer already returns to its idle state on a write of N (logic bench ``tb_logic``).
   * - 3
     - One gear shift can't hand over, and the lock detect is never met.
     - serious
     - Gear ladder with kp halved and ki quartered every 16 quiet cycles, quiet meaning no run longer than
       2D+3, loss of lock blanked after each step.
     - Partly built: the gains of every gear of the ladder come from the registers (``tb_logic`` checks gear
       2). The lock detector and ladder stepping are open (pending ``lock_detect``, row lock_held).
   * - 4
     - The tracking gear's numbers miss the bandwidth and peaking rows, ki rounds to zero and bridge
       delays at 1 ns make the latency about 3.25 cycles.
     - serious
     - Q6.14 integrator, gains as mantissa and shift, every bridge and gate delay set explicitly (15 ps),
       latency measured on the transistor loop.
     - ``tb_units`` checks a gain of one least step; the loop bench measures the latency D (see
       `Loop latency`_). Rows tracking_bandwidth and tracking_peaking wait for the model bench.
   * - 5
     - Chopping single decisions leaves the whole comparator offset.
     - serious
     - Two interleaved binary searches per side, one per swap state, with averaged codes.
     - Open: the calibration logic is not built (pending ``dcc_cal``). The tuner step near 50% is 0.42 to
       0.50% of duty at tt against the 0.25% the fix needs (tuner cell bench), which stays open.
   * - 6
     - ``both_high`` is read during reset, and corrector controls switch during the decision.
     - serious
     - ``both_high`` latched on the comparator edge; window, comparator clock and reset made from refo
       inside the cells; controls change on the rising reference edge only.
     - corrector_timing bench at tt (see `Corrector timing`_).
   * - 7
     - The transistor loop can't both settle and agree within 40 to 50 cycles in the tracking gear, and may
       run past 30 minutes a corner.
     - serious
     - The loop bench starts in an intermediate gear with a 20 ps error; the model shows the full ladder.
     - Loop bench at tt: settle cycles and run time (see `Loop bench`_). Row model_agreement waits for the
       model bench.
   * - 8
     - CI's CPU time is close to the limit on 2 cores.
     - moderate
     - Each bench's run time is measured; CI relies on 8 cores.
     - Run times in the bench files and in `Bench run times`_.
   * - 9
     - The sigma-delta can ask for a 64th fine unit.
     - moderate
     - The sum is clamped to the bank.
     - ``tb_units`` drives the integrator to both ends and checks the clamp.
   * - 10
     - Runs of equal decisions are a poor loss-of-lock test.
     - moderate
     - Loss of lock from the fine code held at an end or from a cycle slip, never from runs alone.
     - Open: loss of lock is not built (pending ``lol_detect``).
   * - 11
     - The slow corner was hot and the fast corner cold, but ASAP7 shows temperature inversion.
     - serious
     - Slow corner ss/0.665 V/-40 C, fast corner ff/0.735 V/125 C; oscillator rows at both temperatures
       and supplies.
     - Corners as locked. The crossings run of every block's shortest bench is open (pending
       ``crossings_run``); the divider's benches already show it slowest at ss/125 C (76.2 ps against
       64.8 ps at ss/-40 C).
   * - A
     - Averaging after each side turns half the detector offset into duty error: at 60% input duty and a 6%
       offset one swap state clips at code 0 and the average adds 3%; with a small offset both N searches
       end at 0 and raise a false flag.
     - serious
     - Keep a tn/tp pair for each swap state through both sides, average only at the end, flag only
       full-scale codes; add 50% input duty to the corrector bench.
     - Open: written into the description of ``dcc_cal`` in the pending list, with the case
       ``dcc_swap_average_case``.
   * - B
     - The comparator decides before the pulse window has closed: a window closed by refo and retimed to clk
       closes up to a period late, so at 6.5 GHz a decision can see 12 even and 11 odd pulses (4.3% of
       pulse-width error).
     - serious
     - Fixed: the comparator strobe and the capacitor reset are made from the retimed window's close, after
       equal numbers of whole even and odd pulses.
     - dcc_pulsegen cell bench at 6.5 and 5.5 GHz with the refo phase swept over one clk period (13/13 and
       11/11 pulses in every window, none cut); corrector_timing bench.
   * - C
     - The loop may lock at the end of the fine bank and then report loss of lock, since the tracking gear
       rests the integrator near 63 and the sigma-delta outputs 63 most cycles.
     - serious
     - Before leaving acquisition, step one band towards the target when the settled fine code is within
       8 units of an end, then settle again; add a lock-held case with a small supply step.
     - Open: written into the description of ``lock_detect`` in the pending list, with the case
       ``fine_end_lock_case``.

Oscillator spread
-----------------

The first-guess oscillator (8.8 fF coarse unit, 117 fF fixed load, 0.75 fF fine unit, real bias) was run at
coarse and fine codes 0 and 63 before the banks were sized.

.. list-table::
   :header-rows: 1

   * - Crossing
     - f(0, fine 0)
     - f(63, fine 63)
   * - tt/0.7 V/25 C
     - 3.162 GHz
     - 11.123 GHz
   * - ss/0.665 V/-40 C
     - 2.277 GHz
     - 8.743 GHz
   * - ss/0.665 V/125 C
     - 1.902 GHz
     - 7.166 GHz
   * - ff/0.735 V/-40 C
     - 5.246 GHz
     - 16.645 GHz
   * - ff/0.735 V/125 C
     - 4.265 GHz
     - 13.358 GHz

S is 2.76 at code 0 and 2.32 at code 63, larger than the review's 1.7 to 2.0. The first guess missed the fast
low end (5.246 GHz against 5.225 GHz), so the coarse unit was raised to 9.8 fF, the fixed load cut to 110 fF
and the fine unit raised to 0.82 fF, for a range of 3.98 at tt against the 3.59 that 1.3 S asks. The loaded
ring is slower hot than cold, so for the oscillator the slowest crossing is ss/125 C and the fastest
ff/-40 C, the opposite of finding 11's kit inverter.

Loop latency
------------

The latency from a reference edge to the new code at the oscillator is 1.01 reference cycles in the loop with
every block as its model (loop bench, tt). A decision sampled on a rising edge sets the code on that same edge,
and the detector's retiming flop makes its decision ready half a cycle earlier. On transistors the latency is
not measured yet, because the transistor loop never changed its decision (see the loop bench below).

Corrector timing
----------------

The window, the comparator strobe and the capacitor reset are made from refo inside the cells
(corrector_timing bench, tt, 6.5 GHz).

.. list-table::
   :header-rows: 1

   * - Event
     - Time
   * - first even pulse
     - 292 ps after refo rises
   * - last odd pulse ends
     - 288 ps after refo falls
   * - comparator edge
     - 394 ps after refo falls, 106 ps after the last odd pulse
   * - capacitor reset
     - 62 ps after the comparator edge
   * - swap, r and cal_en steady before and after the comparator edge
     - at least 2.325 ns before and 1.667 ns after (0.5 ns and 0.3 ns needed)

Loop bench
----------

The loop with every block as its model locks at tt from preset codes in gear 2 and a -19 ps start, and
settles in 36 reference cycles (its kp of 0.375 fine units moves the phase 0.69 ps a cycle). The whole
transistor loop (646 devices) does not lock yet. In its run at tt the oscillator ran 35 to 60 MHz above
the 6.5 GHz that its open-loop preset runs gave, so the error grew by 36 ps a cycle, and gear 2's integrator
(0.016 units a cycle) could not catch it within 50 cycles. The bias was not settled when the loop started:
bias_en is low while the logic holds reset, which pulls vbp up by about 0.3 V, and the start-up bypass does not
bring it all the way back (design failures, transistor loop not locking). The run took 78 minutes for
323 ns, 14.5 s a simulated nanosecond on one core, so 50 cycles on transistors can't stay under 20 minutes a
corner, nor under the 30 minutes past which the specification's two-run form serves.

Bench run times
---------------

Measured on the 8-core machine while other runs shared it.

.. list-table::
   :header-rows: 1

   * - Bench
     - Time a run
   * - dco, one crossing
     - 8 to 14 minutes
   * - bbpd, 20 seeds
     - 5 to 6 minutes
   * - loop, whole transistor loop at tt
     - about 60 minutes (78 minutes with the 100 ns bias bypass)
   * - loop with every block as its model
     - 1.6 minutes
   * - cell benches
     - 3 s to 2.2 minutes each (tuner 1.5, counter 1.2 to 2.2, pulse generator 1.4)
   * - tests with the cell benches, 8 workers
     - 1.5 minutes

The oscillator bench alone is about 2 core-hours over its 12 runs against the plan's 19 core-minutes, and
the loop bench about 3 core-hours over three corners, so the whole CI run takes over an hour of wall time
on 8 cores.
