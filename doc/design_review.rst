Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. A second
reading of the plan found three more cases (rows A to C), and a review of the first closed loop found rows 12
to 32 (second table). Each row gives the failing case, its severity, the fix or the reason for none, and the
test or run that covers it. A row whose part is not built yet says so and stands in ``signoff/pending``.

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
     - Logic bench cases search_low_end, search_high_end, search_band_boundary, band_walk, target_0p9_step
       (8 divider start phases, slowest lock 3.82 us) and relock_n_write (24 to 26 and 26 to 22, relock in
       3.21 and 2.97 us); model bench lock_us with the target midway between two bands.
   * - 3
     - One gear shift can't hand over, and the lock detect is never met.
     - serious
     - Gear ladder with kp halved and ki quartered every 16 quiet cycles, quiet meaning no run longer than
       2D+3, with at least 4 changes of decision among them so that a slew through the threshold never
       counts; loss of lock blanked after each step.
     - Row lock_held (model bench, 512 cycles after lock, no loss of lock at tt, ss and ff); logic bench
       case gear_shift_peak (two forced steps at the peak of the limit cycle, lock held) and the hold
       cases over 2000 and 100,000 cycles.
   * - 4
     - The tracking gear's numbers miss the bandwidth and peaking rows, ki rounds to zero and bridge
       delays at 1 ns make the latency about 3.25 cycles.
     - serious
     - Q6.14 integrator, gains as mantissa and shift, every bridge and gate delay set explicitly (15 ps),
       latency measured on the transistor loop.
     - ``tb_units`` checks a gain of one least step; the loop bench measures the latency D on transistors
       (see `Loop latency`_); rows tracking_bandwidth and tracking_peaking (model bench, every corner); the
       linear loop against the phase-domain loop with ki at its least step (``tests/test_linear.py``);
       logic bench case offset_500k.
   * - 5
     - Chopping single decisions leaves the whole comparator offset.
     - serious
     - Two interleaved binary searches per side, one per swap state, with averaged codes.
     - Corrector bench printing both codes of each averaged pair (tt, ss, ff, seed 1); logic bench cases
       cal_50_offset, cal_60_offset and cal_40_offset with a comparator offset worth 3% of the period
       (within one code); the calibration's own Icarus cases; the deterministic 20 mV comparator case
       (``make dcc-offset``, tt: searches at -17 and +20, 0.663% of the period, no flag). The tuner's full
       code set at ff is open (pending ``tuner_step_and_range``).
   * - 6
     - ``both_high`` is read during reset, and corrector controls switch during the decision.
     - serious
     - ``both_high`` latched on the comparator edge; window, comparator clock and reset made from refo
       inside the cells; controls change on the rising reference edge only.
     - corrector_timing bench at tt (see `Corrector timing`_); the corrector bench logs r and both_high at
       each resistance step and measures every control steady at least 2.31 ns before and 1.46 ns after
       each comparator edge (tt, ss, ff).
   * - 7
     - The transistor loop can't both settle and agree within 40 to 50 cycles in the tracking gear, and may
       run past 30 minutes a corner.
     - serious
     - The loop bench starts in gear 1 with a 20 ps error and holds it (at half its integral gain, through
       the tracking registers); the model shows the full ladder.
     - Loop bench settle cycles and run time at tt, ss and ff (see `Loop bench`_); two model runs whose
       fitted K_dco differ by 2% give an agreement of 11.4% and a doubled step 36%
       (``tests/test_model.py``). Row model_agreement over 20 cycles after a -20 ps step from lock in the
       two-run form: 18.08% (tt), 26.80% (ss), 22.63% (ff); open at ss and ff (pending).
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
     - Logic bench cases hold_2000 and hold_100000 (random decisions with the divider edge on the reference
       edge, no loss of lock); model bench lol_events.
   * - 11
     - The slow corner was hot and the fast corner cold, but ASAP7 shows temperature inversion.
     - serious
     - Slow corner ss/0.665 V/-40 C, fast corner ff/0.735 V/125 C; oscillator rows at both temperatures
       and supplies.
     - Corners as locked; the dco bench runs both temperatures and supplies at every corner. The crossings
       run of every block's shortest bench is open (pending ``crossings_run``); the divider is slowest at
       ss/125 C (78.7 ps against 66.8 ps at ss/-40 C, divider cell bench).
   * - A
     - Averaging after each side turns half the detector offset into duty error: at 60% input duty and a 6%
       offset one swap state clips at code 0 and the average adds 3%; with a small offset both N searches
       end at 0 and raise a false flag.
     - serious
     - Keep a tn/tp pair for each swap state through both sides, average only at the end, flag only
       full-scale codes; add 50% input duty to the corrector bench.
     - The calibration keeps a code pair for each swap state through both sides, averages once at the end
       and flags only when both searches of a side end at full scale. Its Icarus cases at 60% input with a
       3% offset and at 52% with a 9% offset; logic bench cases cal_beyond_low and cal_beyond_high (flag
       raised, done in 23 cycles).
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
     - Logic bench cases fine_near_end (band step, then lock held through a 1.3 MHz step) and fine_end_0p69
       (lock 0.69 of a coarse step above centre in 0.96 us).

Review of the first closed loop
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 12
     - The lock verdict passed a drifting loop and failed a healthy one.
     - serious
     - Over the last 10 cycles the error stays inside the held gear's limit cycle about the detector
       threshold measured in the run, the least-squares frequency error stays under half the limit-cycle
       band a window, the error crosses the threshold at least twice, and every divider period holds N
       oscillator periods. The lock detector's flag is not required on transistors.
     - ``tests/test_lock.py``: a sequence from -20 ps drifting 0.44 ps a cycle is judged unlocked, a
       +-3.3 ps limit cycle about a 2.5 ps threshold is judged locked; loop bench at tt, ss and ff.
   * - 13
     - A failed or timed-out loop run was judged on an older waveform.
     - serious
     - The log and the record are removed before every run, and a time-out, a non-zero exit or a deck that
       does not reach its last line raises.
     - ``tests/test_loopdeck.py`` cases for each of the three.
   * - 14
     - The transistor loop cost an hour a corner.
     - serious
     - Registers hold the presets and gains from reset in a per-run build of the logic, the bias and ring
       start settled, the bank units and the top's control buffers drive their switches from inverters
       drawn from kit transistors (no extracted network), and a deterministic two-pass run places the
       reference. The looser tolerances stopped the loop with a time step too small at the first reference
       fall after the release, so the defaults stay, and the node shunts are gone.
     - Bank units before and after (1.42 times faster at tt, frequencies within 0.2 MHz, dco bench deck);
       loop bench at tt: 6.7 s a simulated ns with 674 transistors, 34 to 46 minutes a corner. That is over
       30 minutes, so sign-off runs the specification's two-run form (see `Loop bench`_) and ``make loop``
       the whole loop.
   * - 15
     - Start gear 2 can't settle a 20 ps error at the larger fine steps.
     - serious
     - The start gear is the first whose proportional step moves the oscillator by at most 2.5 MHz, which
       is gear 1 at every measured step (2.25 to 6.3 MHz); the reference is placed from the oscillator
       period measured in the first pass. Gear 2 at ff (1.1 MHz) could not hold a preset 2 MHz off.
     - Whole loop bench (``make loop``): settled in 6 cycles at tt and ss and 7 at ff, and at tt in 10
       cycles at N = 24 and 18 at N = 22 (see `Loop bench`_);
       ``tests/test_loopdeck.py`` for the start gear; 18 runs of the fitted models at tt, ss and ff from
       -30 to +30 ps, every one locked (design failures, loop at tt overshooting).
   * - 16
     - The 35 to 60 MHz offset came from the preset runs.
     - serious
     - Presets read in the loop's own start state and corrected from the first pass when more than half a
       unit off; bias_en held through reset in the bench; bias redrawn (design failures, bias moved by its
       own pull-up) with 0.03 to 0.10 mV of leakage drop.
     - One 31 ns open-loop run at tt (see `Loop bench`_); first pass within 0.7 MHz of the preset reading
       at tt; bias cell bench at tt, ss/-40 C, ss/125 C and ff/125 C in MHz of the oscillator; off bank
       plates within 0.6 mV over 300 ns at ff/0.735 V/125 C (dco_fine cell bench).
   * - 17
     - The counter had lock-up cycles, and nothing reset the divider on loss of lock.
     - serious
     - Self-correcting feedback, q0 = q3 q5 + q0 (q4b + sel12 q5 + sel13 q6b); loss of lock resets
       the divider.
     - Counter cell bench from all 128 states at N = 22, 24 and 26 at tt, ss and ff (every state reaches
       the N cycle within 7 counter edges); logic bench case lol_slip.
   * - 18
     - The divider was not shown at the band search's trial frequencies.
     - serious
     - None needed: the divider counts right beyond the highest trial frequency.
     - div2 and divider cell benches: div2 alone to 24 GHz (ss) and 37 GHz (ff/0.735 V/-40 C), div2 with the
       counter to at least 28 GHz at ss, every N exact at 17.65 GHz at ff/0.735 V/-40 C; logic bench
       searches from each end of the coarse range.
   * - 19
     - The sigma-delta dither at the measured fine step costs bandwidth and jitter.
     - serious
     - Tracking gains scaled from the measured step so that the phase-domain bandwidth holds 2 to 12 MHz.
       A smaller fine step needs a finer coarse bank and is open (pending ``dco_fine_step``).
     - Model bench bw_mhz and peaking_db at every corner (phase-domain bandwidth 5.8 to 6.8 MHz);
       ``tests/test_linear.py`` at the largest step.
   * - 20
     - The lock detector stalls on sigma-delta idle patterns.
     - serious
     - The sigma-delta is dithered with 8 bits of a 16-bit LFSR as a first difference.
     - Logic bench case ladder_fraction_0p02 (lock in 0.76 us without jitter, 0.63 us with 1 ps).
   * - 21
     - The integrator can't hold the smallest register gains.
     - moderate
     - Q6.15 integrator, so every register gain down to shift 15 is held exactly; a gear whose shift would
       pass 15 is skipped to tracking, and the Python gains follow the same rule.
     - ``tb_units`` at shift 15; ``tests/test_loopdeck.py`` for the skipped gear.
   * - 22
     - Benches judged limits themselves.
     - moderate
     - Benches print figures and exit non-zero only on a failed simulation or measurement.
     - The bbpd, dco, loop, divider and bias benches as they stand; the refbuf, bbpd, pulse generator,
       detector, comparator and corrector timing cell benches print figures only, and their tests hold the
       targets.
   * - 23
     - The oscillator follows the supply.
     - serious for the product
     - Supply and bias sensitivity measured and published; a regulated supply is the first step beyond the
       specification.
     - dco bench at every crossing run (8.6 to 15.3 MHz/mV of supply, -3.7 to -7.6 MHz/mV of vbp); the
       logic bench's supply_step_1mv case ends in loss of lock and a new search (pending
       ``tracking_step_range``).
   * - 24
     - Six tuner bits a side can't give both step and reach, and end codes stopped the clock.
     - serious
     - Fine legs from 3.2 MOhm with a range leg worth 64 codes a side, and a slicer drawn from lvt devices;
       the calibration uses a range leg only when fine full scale can't flip its search.
     - dcc_tuner cell bench over a stated set of 72 codes at ss and tt and all 256 codes at ff: no code
       stops the clock, 0.233% a code near 50% at ss, 0.161% at tt and 0.0905% at ff. The crossings are open
       (pending ``tuner_step_and_range``).
   * - 25
     - The pulse generator's imbalance survived swapping.
     - serious
     - Swap exchanges the clock phases ahead of the clock gate, so the gate, both detector halves and the
       comparator are chopped.
     - dcc_detector cell bench at 50% in both swap states: -0.12% (tt), -0.26% (ss) and +0.10% (ff) of the
       period left after swapping, against 0.8 to 1.1% before.
   * - 26
     - Bench windows were too short or too loose.
     - moderate
     - Every oscillator setting is read over at least 3 whole periods; bias settling is judged in MHz.
     - ``tests/test_dco.py``; bias cell bench (0.26 to 0.89 MHz after the bypass).
   * - 27
     - The corrector bench may cost more than the rest of CI.
     - serious
     - Each calibration stops at done, samples run as separate processes, the tuner's code-line drivers are
       drawn from kit transistors.
     - Corrector bench: 4 ps largest step, about 2 ps over each comparator decision and 2 ps over the read
       window, stopped-tap flag cases ending at their flags after two cycles (18 to 27 s); 51, 50 and 46
       core-minutes a corner at tt, ss and ff (signoff sim, two calibrations at a time), against the plan's 50
       (pending ``dcc_cost``).
   * - 28
     - Acquisition after the band search blew the lock time at ss.
     - serious
     - The last window's count error divided by the fitted step (register 14) sets the starting fine code.
     - Model bench lock_us with the target midway between two bands (2.85 us at ss); logic bench case
       search_band_boundary.
   * - 29
     - The transistor loop can't wait for the lock detector's flag.
     - serious
     - The transistor run judges lock from measured quantities only; the model shows the ladder, the flag
       and lock held.
     - Loop bench at every corner; model bench lock_us and lol_events.
   * - 30
     - The model's long runs break the CI budget.
     - serious
     - The oscillator model integrates its phase and bounds its step at its own crossings; the lock run and
       the impulse-sensitivity run are separate processes.
     - Model bench 252 to 309 s a corner (tt, ss, ff).
   * - 31
     - The cycle-slip test raised false losses of lock.
     - serious
     - The divider count is read on the falling reference edge and a slip is two counts or more, summed
       from the start of tracking.
     - Logic bench cases hold_2000, hold_100000 and lol_slip (one count ignored, two seen); model bench
       lol_events.
   * - 32
     - Six tuner bits a side can't give both the step and the reach.
     - serious
     - A range leg a side chosen per search before its last bits, carried to the tuner through the analog top.
     - As row 24; loop bench (two-run form, tt) with the range legs wired to the logic.

Review of the landed loop, model and corrector
----------------------------------------------

The landed loop, model and corrector were reviewed with runs of their own, then read against the budgets, then run
whole twice. Rows 33 to 58 give what was found and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 33
     - The model's divider never reset its count, so the first period after a release was short and the loop hunted
       between two bands at ff with the target on a band boundary.
     - serious
     - The model divider holds its count at its first rising edge while in reset, so every release counts exactly N
       to its first edge, and its clock-to-div delay sits in its last gate and follows the fit.
     - ``tests/test_model.py``: a release in mid-count at N = 22 and 26 gives a first period of exactly N; model
       bench at ff (search and lock on band 20, no band step).
   * - 34
     - Tracking bandwidth and peaking came from the linear loop, and the time-domain loop ran at an integer needed
       code.
     - serious
     - bw_mhz and peaking_db come from the phase-domain loop whose filter, integrator and dithered sigma-delta
       match the logic bit for bit, at 1 ps rms reference jitter and 1 ps rms modulation; the linear figure is
       printed beside them as the linear estimate.
     - Model bench at tt, ss and ff; Icarus trace of 2400 cycles against the logic; ``tests/test_linear.py`` at
       fractions 0.02, 0.25 and 0.5.
   * - 35
     - lock_held held 512 cycles where its row counts 2000.
     - serious
     - The lock run holds the 2000 cycles after first lock, beside the jitter run.
     - Model bench: 0 events at tt, ss and ff, 242 to 288 s a corner.
   * - 36
     - The loop bench read the oscillator over odd numbers of periods, which the divide-by-2's uneven load biases
       by about 2 fine units, and the fit loaded the ring with an inverter.
     - serious
     - Frequencies are read over the largest even number of periods; the fit's ring drives the divide-by-2; the
       first pass's reading is a printed check only.
     - ``tests/test_measure.py`` on a 166.23/167.20 ps alternating train from either period; presets within 0.08
       units of the settled code (loop bench, tt, ss, ff).
   * - 37
     - model_agreement was lost to the loop's state at the step: a stretched reference low phase, the buffer's
       recovery, and a preset still pulling in.
     - serious
     - Reference regular from the start and the divider released at a placed time; integrator preset with its
       fraction; the model started from the transistor loop's traced filter state, phase error and detector calls
       one comparison before the step.
     - Loop bench agreement_pct 6.25% (tt), 3.13% (ss), 4.89% (ff); ``tests/test_loopdeck.py`` model loop from a
       traced state repeats its codes; start-state checks in ``tests/rtl/tb_units.sv``.
   * - 38
     - The off bank units' bottom plates drift at ss/-40 C.
     - moderate
     - None yet.
     - Not run: the plates over 2000 cycles at ss/-40 C belong to the crossings run (pending ``crossings_run``).
   * - 39
     - The loop latency was read from the control lines.
     - minor
     - Latency from the step of the oscillator period in the edges the divider counts.
     - ``tests/test_lock.py`` oscillator delay cases; loop bench 1.018, 1.014 and 1.020 cycles (1.01 at the control
       lines).
   * - 40
     - The loop bench held bias_en with an ideal source and bypassed the bias for 4 cycles, the product for 25.
     - minor
     - Kept, and stated beside the figures with vbp at the release against its operating point.
     - Loop deck at ss with the logic's own bias_en: vbp 0.73 mV higher at the release (95.22 against 94.49 mV).
   * - 41
     - The out-of-range flag had run only with no clock, and the tuner's reach was read at the source.
     - serious
     - Bench edges capped at half the pulse; the tap duty measured in every case and a stopped tap fails a running
       case; the reach recorded in tap duty.
     - dcc_tuner cell bench ``--reach`` on the 136-code scale (3.8 to 94.7% tt, 12.1 to 89.8% ss, 3.4 to 97.7% ff),
       and near both ends with source steps of 0.02 to 0.2%; ``tests/test_duty.py``, ``tests/test_dcc_deck.py`` and
       ``tests/test_cells_tuner.py``. The flag is shown on a running clock: a running tap just beyond the reach on
       each side parks ``clk_out`` at code 0 and raises both flags at tt, ss and ff (corrector bench, seed 1, in
       ``flag_beyond_range`` beside the stopped taps). Taps just inside the reach calibrate unflagged up to 4.9% of
       the period off (pending ``dcc_reach_edge``).
   * - 42
     - One search stuck at full scale shifted the result with no flag.
     - serious
     - The flag rises when either search ends at the top of its side.
     - ``tb_dcc_cal`` clipped cases; logic bench cases cal_clipped_low and cal_clipped_high.
   * - 43
     - A positive residue was left at ss through the swap-high clock path and an uneven window.
     - moderate
     - Both swap states hold the same whole pulse count (13 at 6.5 GHz, 11 at 5.5 GHz). The complement NAND is
       resized with ``cal_en`` next to its output; paths of equal depth left more and are not built. The residue
       with the real ``clk_out`` was traced to the swap and cal_en lines' drive of the swap 1 path, and both lines
       now reach only local inverters in the pulse generator, with the NAND at 11:12.
     - dcc_pulsegen cell bench in both swap states (tt, ss, ff); dcc_detector bench ``--case clock`` -0.071% (tt),
       -0.100% (ss), +0.110% (ff) with ideal and driven lines alike; ``tests/test_cells_dcc.py`` local-driver
       case; corrector bench signed means +0.126%, +0.257% and +0.393% (signoff sim); pending
       ``dcc_matched_paths``.
   * - 44
     - The comparator raced the capacitor clear.
     - moderate
     - The comparator drives decided, and the clear starts on it or at a bound of about 200 ps.
     - dcc_comparator cell bench at +-0.1 mV with the clear running (tt): decided within 55.8 ps, clear 14.3 ps
       later.
   * - 45
     - The calibration did not stop its whole clock after done.
     - minor
     - The complement stage is a NAND with cal_en next to its output and a 4-fin hold pull-up, the true-phase pass
       gate opens only with cal_en, and clks is held low when off.
     - ``tests/test_cells_dcc.py`` static case (tt): clks within 0.7 mV and clkb within 30.1 mV, under the 50 mV
       bound; 29.2 mV (ss) and 32.1 mV (ff).
   * - 46
     - The band search's windows were coarse at N = 22 and its keep rule leaned.
     - moderate
     - Ties kept and dropped in turn; the last count steps a band when the fine start falls within 8 units of
       either end; the logic bench's oscillator takes the fitted ss and ff ladders.
     - Logic bench cases search_ladder_ss and search_ladder_ff.
   * - 47
     - Printed figures did not say what they were: lock_band, the two-run settle label, the unscaled 20 fF load,
       and a loss of lock in preset mode.
     - moderate
     - lock_band is the band held at lock; the two-run figures are labelled model, schematic or both; the load is
       scaled by cap_scale; a loss of lock in preset mode starts the search.
     - Model bench lock_band, search_band and band_steps; loop bench summary labels; logic bench case
       lol_preset_search.
   * - 48
     - The loop's start was not reproducible at ss.
     - serious
     - Reset and the logic's first edge at fixed times, the reference regular from the start; the bench checks
       every run's two passes.
     - The same ss deck run twice gave identical vbp and edges; loop bench passes agree within 0.07 to 0.20 ps and
       0.001 mV.
   * - 49
     - The README had no set-up step.
     - serious
     - ``make loop`` and ``make check`` install requirements.txt themselves through a stamp file.
     - A fresh clone with an empty HOME (``make packages``, ``make test`` on two files, the start of ``make loop
       CORNER=tt``, ``make test JOBS=2``); ``tests/test_make.py``.
   * - 50
     - The main job was silent for 53 minutes and ended without the figures a designer needs.
     - moderate
     - ngspice's output streams into each run's log; the loop bench prints a line a stage with its time and ends
       with N, frequency, codes, verdict, settle cycles, power, the summary's path and a plot.
     - ``tests/test_spice.py`` and ``tests/test_progress.py``; the log growing during ``make loop``; the summary
       checked with every block as a model at tt (not yet on transistors).
   * - 51
     - Tests and builds used more cores than they were given.
     - moderate
     - One JOBS setting, default 1, sets pytest's workers, the benches' job defaults and vlnggen's job count.
     - ``tests/test_make.py``; ``make test JOBS=2`` never had more than 2 ngspice processes.
   * - 52
     - A stale fit could be read, and some benches answered bad input with a traceback.
     - moderate
     - The fit records N and corner, is removed before a new measurement and is refused at another N or corner;
       every bench checks corner, N and seed in one place.
     - ``tests/test_fit.py``, ``tests/test_model_bench.py``; ``tests/test_corners.py`` runs all 24 bench modules
       with a bad seed, corner and N.
   * - 53
     - Several agreement steps in series would break the loop bench's time.
     - serious
     - One step a corner, the model started from the transistor loop's own state.
     - Loop bench 19.0 to 20.2 minutes a corner (signoff sim, three corners side by side).
   * - 54
     - The ff reach couldn't hold the needed code plus 3 sigma of offset in 127 codes.
     - serious
     - A second range leg a side, ranges tried upward, landed with the either-search flag; the scale ends at 135
       codes a side, where no code parks ``clk_out`` with a 50% tap.
     - Corrector bench at ff (signoff sim, seeds 1 to 4): searches end at 44 to 102, offset 15.4 codes rms (18.3
       before the pulse generator's local drivers), largest applied code plus 3 sigma 133 against the 135 top, two
       codes of margin on four seeds (pending ``tuner_step_and_range``); dcc_no_false_flag met at tt, ss and ff.
   * - 55
     - Longer band-search windows for every bit would break the lock time.
     - serious
     - Short windows kept; the last count is a redundant check of one band either way; lock time judged at the
       slowest target of a sweep.
     - ``make model-sweep`` at tt, ss and ff over N = 22, 24 and 26 on the present fit: slowest 3.72 us (ff,
       N = 26), and one search (ff, N = 22) ended a band high and stepped back once; the model bench takes the
       slowest share at each corner's own N.
   * - 56
     - An average over needed fractions hid an integer code's peaking.
     - serious
     - The rows take the worst of fractions 0, 0.01, 0.02, 0.25 and 0.5 with the sigma-delta as built.
     - Model bench: 3.28 dB at ss at fraction 0, not met (pending ``tracking_peaking``); 0.98 dB (tt) and 0.67 dB
       (ff).
   * - 57
     - A window of 8 pulses would run the resistance SAR off its scale at ss.
     - serious
     - The count stays at 13 (6.5 GHz) and 11 (5.5 GHz).
     - Corrector bench in the whole CI run: r codes 12 to 13 (tt), 19 to 24 (ss), 7 to 8 (ff); dcc_pulsegen bench
       13, 13 and 11 pulses in both swap states.
   * - 58
     - The loop bench ran within 15 minutes of its time-out, and oversubscription could fail it.
     - serious
     - Loop bench cut to about 20 minutes a corner and the corrector bench to 39 to 42 core-minutes a corner.
     - The whole CI run's time, recorded under `Bench run times`_.
   * - 59
     - One fine unit moved the divider edge 3.7 to 4.1 ps a cycle, and the tracking gear peaked 3.28 dB at ss
       (4.12 dB at ss/0.665 V/125 C) with the needed code at an integer.
     - serious
     - A half and a quarter cell under the 63-unit bank, driven by the sigma-delta's two fraction bits, so the
       sigma-delta steps a quarter unit; the fit measures both weights and the model and the phase-domain loop use
       them.
     - dco bench ``sd_step_ps`` a crossing, at most 1.05 ps (ss/0.665 V/125 C); model bench peaking_db at tt, ss,
       ff and at the hot ss crossing, and ``make model-sweep`` at N = 22, 24 and 26 (see `Bench run times`_ and the
       datasheet); ``tests/test_linear.py`` with the cells 30% light and heavy (heavy listed as
       ``sub_unit_weights``).
   * - 60
     - A finer coarse bank can't give that step.
     - serious
     - The coarse bank and the bank's range stay as they are; the pending note of the fine step no longer asks
       for a finer coarse bank.
     - dco bench band tables (overlap 30.9% least) and ``signoff/pending`` ``dco_fine_step``.
   * - 61
     - The needed fractions missed the place just under an integer.
     - moderate
     - Fractions 0, 0.01, 0.02, 0.25, 0.5 and 0.995 of the sigma-delta's step, in every step whose sizes differ
       at the measured weights.
     - Model bench, each place's bandwidth and peaking printed; logic-bench cases need_quarter_32p25 and
       need_under_whole_32p995.
   * - 62
     - The model's agreement was fitted on the run it was judged against.
     - serious
     - The model starts from the transistor loop's filter state and its phase error at the comparison before the
       step, about the threshold measured over the 21 comparisons before it; its oscillator comes from the band's
       measured ends and its detector from the fit; no start is searched for.
     - Loop bench model_agreement at tt, ss and ff; ``tests/test_loop_agreement.py`` (threshold read before the
       step, start from the transistor state, no settled code in the whole-loop comparison).
   * - 63
     - One detector call decided the agreement at ss.
     - serious
     - The figure is taken on the mean response of nine model starts from -0.5 to +0.5 ps about the measured one,
       and each start's figure is printed beside it.
     - Loop bench ``agreement_low_pct`` and ``agreement_high_pct``; ``tests/test_loop_agreement.py`` (the figure is
       the mean of the starts).
   * - 64
     - The model's oscillator and detector didn't match the loop.
     - serious
     - The oscillator from the band's measured ends; the detector's offset from the detector bench in the loop's
       plane (finding 65); each model detector input read 0.01 ps past its half-supply crossing, so it turns where
       its offset says.
     - ``tests/test_model.py`` (the model detector turns within 0.1 ps of offsets 0 and +-2.5 ps; 0.02 ps measured
       at tt), ``tests/test_loop_agreement.py`` (oscillator from the band's ends); loop bench
       ``threshold_before_step_ps`` beside ``fit_offset_ps``.
   * - 65
     - The static phase error was measured where the loop doesn't have it, and at ff the loop missed 3 ps.
     - serious
     - The detector bench drives the detector with the loop's reference buffer and divider output stage, reads
       both edges at vdd/2 at its pins, runs both previous calls and reads the flop; the detector is retuned (3-fin
       first stage) and the fit takes its offset from the same search.
     - Detector bench bbpd_offset at tt, ss and ff, 20 samples and both previous calls; the loop bench prints its
       measured threshold beside the fit's offset.
   * - 66
     - The fast corner's searches ran to two codes under the scale's top.
     - serious
     - Open. The corrector bench prints the largest search end, each swap state's offset (half the gap of its
       pair, rms), the largest applied code plus three of that rms, and both margins to the top, and
       ``make dcc-seeds`` runs seeds 1 to 8. The offset is not cut yet: in the CI run the ff pairs gave 0.5 to
       22.5 codes. Both sources are now measured over seeds 1 to 8 at ff: the comparator's input-referred offset
       is 15.4 mV rms (comparator cell bench ``--case offset``) and the detector's ve - vo at equal pulses 9.4 mV
       rms (detector cell bench ``--case offset``, drawn on the detector alone), the finger of weight 8 alone
       setting each half's resistance at ff's code. Parallel instances of the matched devices cut these to 5.0
       and 6.3 mV and the corrector's ff offset to 9.0 codes rms (needed code plus 3 sigma 119 of 135), but they
       slowed the whole loop's transistor pass at ff about tenfold (see the failure notes), so they are not in
       the cells.
     - Corrector bench ``search_code_max``, ``offset_codes_rms`` and ``needed_top_margin_codes`` at tt, ss and
       ff; comparator and detector cell benches ``--case offset``; ``make dcc-seeds`` on the present cells is not
       run yet.
   * - 67
     - The averaged codes sit on a curved scale.
     - serious
     - Open. A search about the averaged code in both swap states ends at the same two crossings, since each
       state's crossing is set by its offset, so it adds nothing. An average in duty needs the scale's shape,
       which moves with the tap's duty: at a 50% tap the step with leg A on is 0.91 to 1.22 times the step
       without it (dcc_tuner cell bench, every fourth code, tt, ss, ff), against 1.22 to 1.68 in the review's
       40% run at ff. The residue shrinks with the square of the offset, so it waits for finding 66.
     - Logic bench case ``cal_across_range`` (searches at 90.75 and 19.75 codes either side of leg A's boundary
       average to 55 on the fine legs) on the bench's straight scale.
   * - 68
     - The calibrated residue has a sign.
     - moderate
     - Open (pending ``dcc_matched_paths``). The corrector bench prints the signed mean and the count of positive
       results beside the worst: +0.126% (6 of 8), +0.257% (7 of 8) and +0.393% (8 of 8) at tt, ss and ff. Seed
       1 at 60% at ff ended +0.473% with searches two codes apart, so most of the lean is the detector's null,
       not the average.
     - Corrector bench ``pw_diff_signed_mean_pct`` and ``pw_diff_positive_cases`` at tt, ss and ff.
   * - 69
     - Half-code averages always rounded up.
     - minor
     - A tie goes to the even code. Since both search ends sit half a code past their codes, every pair whose codes
       add to an even number is a tie, so half of all results were pushed up before.
     - Calibration testbench (two ties, 20.5 to 20 and 21.5 to 22; the old rule gives 21) and logic bench case
       ``cal_tie``. The logic bench's ``cal_60_offset`` now misses its one-code bound and stays in as a listed
       miss (pending ``logic_cal_60_offset``).
   * - 70
     - The two loop forms shared a run folder, so one deleted the other's summary.
     - serious
     - A run folder a form, ``build/runs/loop`` and ``build/runs/loop_two_run``.
     - ``tests/test_loop_bench.py`` (both summaries survive).
   * - 71
     - A bench started without its build ended in a traceback after minutes of work.
     - moderate
     - Every bench checks its netlists, co-simulation libraries and oscillator model at start and names
       ``make build`` in one line.
     - ``tests/test_bench_start.py``, every bench command in a tree without its build, and a stale library.
   * - 72
     - Job counts, progress and messages were uneven, and a fit at one N replaced the fit at another.
     - minor
     - JOBS bounds every target, the model and corrector benches included; ``make loop`` names its log and prints a
       line every five cycles; one failure line, ``NAME failed: REASON``; the fit kept per corner and N.
     - ``tests/test_make.py``, ``tests/test_bench_start.py`` (job counts, the fit per corner and N) and
       ``tests/test_loop_bench.py`` (progress from a traced log).
   * - 73
     - An integrator can't find the pins, registers, start-up and supply needs, and register 14 reset to 10
       against 8.5 to 17 needed.
     - serious
     - Register 14 resets to 14 and its formula is in the logic's description (the benches write the fitted
       value); measuring it in the logic would put the slowest lock past 6.6 us. The integration tables wait for
       the datasheet generator (pending ``make_datasheet``).
     - Logic bench, a sweep of the register on the bench's ss and ff ladders; the tables are not built.
   * - 74
     - The whole loop's verdict and records were loose: the plot showed neither bound nor window, and the lock
       bound allowed two whole units for the sigma-delta.
     - minor
     - The plot draws the threshold, the lock bound and the judged windows; the bound takes two quarter-unit
       steps of the sigma-delta.
     - ``tests/test_loop_bench.py`` (plot marks) and ``tests/test_lock.py`` (bound formula); README and datasheet
       loop figures from the whole CI run.
   * - 75
     - The sampler didn't hold its call.
     - serious
     - An always-on 1-fin NMOS across the sampler's tail nodes keeps the winning side's path to the tail.
     - Detector cell bench: slowest resolve 51.9, 66.5 and 48.9 ps at 0.1 ps from the threshold, and the latch's
       call at 300 ps the same as the flop's in all 12 cases (tt, ss, ff); ``tests/test_cells_ref.py``.
   * - 76
     - The detector's threshold depended on its previous call.
     - serious
     - The hold path of finding 75.
     - Detector cell bench: 0.032, 0.030 and -0.033 ps between the two previous calls; detector bench in the whole CI
       run: within 0.07 (tt), 0.11 (ss) and 0.07 ps (ff) over 20 samples.
   * - 77
     - The divider's outputs and the detector's first stage turned edge rate into offset.
     - moderate
     - A divider output stage (divout) with div and divb three stages behind the last flop each; the detector's
       first inverters at 3 fins.
     - Divider cell bench: div against divb +0.13, +0.29 and +0.03 ps at the detector's pins (rising div), where
       div lagged by 3.1 and 3.6 ps; ``tests/test_cells_div.py``.
   * - 78
     - The kickback explanation of the first comparison was not borne out.
     - minor
     - The reason is withdrawn; the cause of the first comparison's shortfall is still open.
     - Detector cell bench records: refo's crossing moved by under 0.01 ps between an early and a late call
       (33.448 against 33.451 ps after the source edge at tt, 40.986 against 40.992 at ss, 27.756 against 27.754
       at ff), and div landed within 0.07 ps of its aim after either call.
   * - 79
     - The divider's first edge came a third of a period after release; the loop at ff never locked.
     - serious
     - Reset rests the counter after div's rise; the model takes the measured lead.
     - Divider and counter benches; model row lock_time_reset.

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

The latency from a reference edge to the new code at the oscillator is 1.01 reference cycles on the whole
transistor loop at tt, ss and ff (loop bench), as in the loop with every block as its model. A decision
sampled on a rising edge sets the code on that same edge, and the detector's retiming flop makes its decision
ready half a cycle earlier. The model takes D = 1.009 from its own phase-step run.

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

The loop bench builds the logic for each run with the preset codes and gains as register reset values, so no
register preamble runs, and holds bias_en high so the bias starts at its operating point. The presets are
read in open-loop segments of the same deck. A first pass runs just past the divider's release and measures
the ring, the fine preset is corrected when that reading is more than half a unit off, and the second pass
moves every reference edge after the release so that the first comparison is off by about -20 ps. The run
holds gear 1 with half its integral gain through the tracking registers.

.. list-table::
   :header-rows: 1

   * - Run
     - Locked
     - Settle cycles
     - Power
     - First error
     - Threshold
     - Run time
   * - whole loop, tt, N = 26, before the ladder's change count
     - no
     - none
     - none
     - -15.9 ps
     - 2.35 ps
     - 55 minutes
   * - whole loop, tt, N = 26
     - yes
     - 6
     - 3.658 mW
     - -15.9 ps
     - 1.80 ps
     - 40 minutes
   * - whole loop, ss, N = 26
     - yes
     - 6
     - 2.589 mW
     - -17.0 ps
     - 2.19 ps
     - 38 minutes
   * - whole loop, ff, N = 22
     - yes
     - 7
     - 5.188 mW
     - -14.5 ps
     - 3.06 ps
     - 46 minutes
   * - whole loop, tt, N = 24
     - yes
     - 10
     - 3.647 mW
     - -16.3 ps
     - 1.62 ps
     - 44 minutes
   * - whole loop, tt, N = 22
     - yes
     - 18
     - 3.635 mW
     - -16.0 ps
     - 1.78 ps
     - 44 minutes
   * - two-run form, tt, N = 26
     - yes
     - 6 (model)
     - 3.658 mW
     - 3.85 ps (from lock)
     - 1.37 ps
     - 21 minutes
   * - two-run form, ss, N = 26
     - yes
     - 4 (model)
     - 2.588 mW
     - 3.74 ps (from lock)
     - 1.26 ps
     - 18 minutes
   * - two-run form, ff, N = 22
     - yes
     - 8 (model)
     - 5.187 mW
     - 5.32 ps (from lock)
     - 3.47 ps
     - 22 minutes

The first row is the earlier sign-off run, the whole-loop rows ``python3 -m benches.loop`` and the two-run rows
``signoff sim`` of the loop bench, several runs sharing the machine, the tt and ff rows with the present
judgement of the transistor run (count, bound and the sign of the correction). The first comparison of a transistor run lands 3 to 5 ps
short of the error aimed for, so the error is measured and not assumed. The detector's kickback does not explain
it: between an early and a late call refo's crossing moves by under 0.01 ps and div lands within 0.07 ps of its
aim (detector cell bench, tt, ss, ff), and the cause is still open.

The offset of the first loop came from its preset runs. One 31 ns open-loop run at tt (code 32/32) shows the
``uic`` start kicking vbp from 108.6 to 123.8 mV within 20 ps, because the devices' internal nodes start at
zero. A 1 ns bypass leaves 122.9 mV and the ring at 4.9227 GHz, and 20 ns more give 112.0 mV and 4.9586 GHz,
36 MHz for 11 mV, with a bypass time constant of about 14 ns. The loop's 100 ns bypass therefore removed the
kick and the 1 ns preset runs did not. A second effect adds to it: bias_en is low for the two reset cycles
and pulls vbp to 342 mV by 9 ns, and after a 6-cycle bypass it is still 163 mV at the release.

Bench run times
---------------

Measured in the whole CI run (``.ci/run`` in a fresh clone with an empty HOME, 8 cores, one ngspice thread a
run). ``signoff run`` starts every bench at every corner together, so each time includes the others' load.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in sign-off
     - Time a run in CI
     - Plan's target
     - Core-minutes
   * - dco, 128 settings and the sigma-delta's quarter codes in one transient
     - 12
     - 4.8 to 6.1 minutes
     - 4 minutes
     - about 65
   * - bbpd, 20 samples in one command, each searched in one paused transient with both previous calls
     - 3
     - 11.6 to 12.3 minutes
     - 4 minutes
     - about 36
   * - dcc, 4 samples at 40% and 60%, the two stopped taps and a running tap beyond the reach a side, 2 calibrations
       at a time
     - 3
     - 34.3 to 36.3 minutes a corner
     - 50 core-minutes
     - about 210
   * - model, block measurements, fit, tracking figures, lock and 2000 cycles held, the jitter run and the lock
       from reset, two at a time
     - 3
     - 10.4 to 13.1 minutes (with the fit's sub-unit run)
     - 10 minutes
     - about 72
   * - loop, two-run form: fit, model settling, first pass, forty-one transistor comparisons from lock and a step
     - 3
     - 31.1 to 33.5 minutes
     - 25 minutes
     - about 97
   * - logic, Verilator bench and Icarus reset test
     - 1
     - 31 s
     - 2 minutes
     - under 1
   * - tests with the cell benches, 8 workers
     - 1
     - 6.8 minutes
     - 10 core-minutes
     - about 54

The whole CI run took 61.5 minutes (3687 s): about 7.5 minutes of set-up, build and tests (581 passed and one
strict expected failure), and 54 minutes of sign-off, which the loop at ff ends (it started 23 minutes into the
sign-off, once the corrector, model and detector benches freed cores). It is over the plan's 60 minutes and the 30
that the specification aims at (pending ``ci_budget``). Every bench ran slower than in the 48.6-minute run (the
dco bench's runs 4.8 to 6.1 minutes against 3.7 to 4.7), and the model bench's lock from reset adds a third process
to its two. The detector bench's searches in the loop's plane take about three times the plan's 4 minutes. The next
whole run, of the same tree with only documents changed, took 53.6 minutes (3219 s) with the same figures. The
previous whole runs took 55.8, 48.6, 50.9, 45.3, 58.9, 43.5, 63.5 and 75 minutes.
