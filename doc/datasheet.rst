iwadcc datasheet
================

iwadcc is a 5.5 to 6.5 GHz bang-bang digital PLL with a duty-cycle corrector on the ASAP7 predictive 0.7 V
FinFET kit. Every figure below names the bench and corner that made it and says whether it comes from the
schematic (pre-layout, estimated wire loads of 0.15 fF a net) or from the behavioural model. The corners are tt
(0.7 V, 25 C), ss (0.665 V, -40 C) and ff (0.735 V, 125 C). Random jitter is an estimate from the oscillator's
impulse sensitivity and ``.noise``, and is labelled as one.

Closed loop
-----------

The whole transistor loop (674 transistors) runs with the logic co-simulated through d_cosim, every bridge and
gate delay set to 15 ps. It starts from preset codes read in its own start state, in gear 1, with the first
comparison about -20 ps off. The run holds gear 1 with half its integral gain (kp 0.5 and ki 0.03125 fine units
at tt) through the tracking registers, because the ladder's later gears need more than its 50 cycles. Lock is
judged over the last 10 of 50 cycles: the phase error (div against refo at the detector's inputs) stays inside
the held gear's limit cycle about the detector threshold measured in the run, its frequency error stays under
half the limit-cycle band a window, it crosses the threshold at least twice, and every divider period holds N
oscillator periods.

.. list-table:: Whole loop (``make loop``, schematic)
   :header-rows: 1

   * - Figure
     - tt, N = 26
     - tt, N = 24
     - tt, N = 22
     - ss, N = 26
     - ff, N = 22
   * - locked
     - yes
     - yes
     - yes
     - yes
     - yes
   * - settle cycles
     - 6
     - 10
     - 18
     - 6
     - 7
   * - supply power over the last 10 cycles, corrector clock off
     - 3.658 mW
     - 3.647 mW
     - 3.635 mW
     - 2.589 mW
     - 5.188 mW
   * - preset codes (coarse, fine)
     - 44, 26
     - 41, 17
     - 37, 26
     - 54, 30
     - 20, 44
   * - first error
     - -15.9 ps
     - -16.3 ps
     - -16.0 ps
     - -17.0 ps
     - -14.5 ps
   * - detector threshold measured in the run
     - 1.80 ps
     - 1.62 ps
     - 1.78 ps
     - 2.19 ps
     - 3.06 ps
   * - loop latency D
     - 1.01 cycles
     - 1.01 cycles
     - 1.01 cycles
     - 1.01 cycles
     - 1.01 cycles
   * - run time on one core, machine shared
     - 40 minutes
     - 44 minutes
     - 44 minutes
     - 38 minutes
     - 46 minutes

The whole-loop table was run on the cells before the detector's hold path and the divider's output stage, and
``make loop`` has not been run since.

The whole loop takes longer than the 30 minutes a corner past which the specification's two-run form stands
in, so sign-off runs that form. Its settling run is the loop of models fitted at the corner (oscillator bands
and fine step read at the loop's own 2.9 ps largest step with the ring driving the divide-by-2, detector offset,
divider delay), from the fitted presets and a -20 ps error, judged as above. Its transistor run is the whole loop
started in lock: the reference is regular from the start, the bench releases the divider at a time placed from a
first pass, the presets come from the chosen band's measured fine ends, and the integrator is preset to the
needed code with its fraction, so no pull-in remains. Ten lead cycles run ahead of the ten judged ones. Those
last 10 cycles must stay inside the limit-cycle bound, every divider period must hold N oscillator periods, the
frequency error must stay under the same bound, and the correction must have the right sign. The reference phase
then steps by -20 ps and the run follows the loop for 20 more comparisons. The logic traces its filter state
(code, integrator, sigma-delta accumulator, LFSR, last dither) at every edge.

agreement_pct compares the fitted model with the transistor loop over those 20 comparisons, and the model takes
nothing from the transistor run after the step. It starts from the transistor loop's filter state at the
comparison before the step and from that comparison's phase error about the transistor detector's threshold,
the threshold measured over the 21 comparisons before the step. The model's oscillator runs at N times the
reference at the preset code given by the band's measured fine ends, its detector takes the fitted offset, and
its detector turns within 0.02 ps of that offset (model detector sweep, tt). The threshold is known only between
the errors called either way, and one call decides where a bang-bang trajectory goes, so the model runs from
nine starts from -0.5 to +0.5 ps about the measured one. The figure is the largest difference between the
4-cycle averages of the transistor trajectory and of the nine models' mean, as a share of the step, and each
start's own figure is printed beside it (``agreement_low_pct``, ``agreement_high_pct``).
``python3 -m benches.loop --replay FOLDER`` judges a finished two-run record again without its transistor run.

.. list-table:: Two-run form (loop bench in the whole CI run, schematic and fitted model)
   :header-rows: 1

   * - Figure
     - tt, N = 26
     - ss, N = 26
     - ff, N = 22
   * - settling run (model): locked, settle cycles
     - yes, 19
     - yes, 18
     - yes, 7
   * - transistor run from lock (schematic): locked, threshold crossings
     - yes, 2
     - yes, 2
     - yes, 3
   * - presets (coarse, fine), preset minus settled code
     - 44, 28, +0.03 units
     - 54, 32, -0.05 units
     - 20, 46, +0.15 units
   * - detector threshold over the 21 comparisons before the step (schematic)
     - 0.18 ps
     - 0.45 ps
     - -0.43 ps
   * - fitted detector offset (detector bench search, no mismatch)
     - 0.44 ps
     - 0.73 ps
     - 0.07 ps
   * - correction, fine units
     - +1.00
     - +0.78
     - +2.35
   * - loop latency from the divider edge (from the control lines)
     - 1.02 (1.01) cycles
     - 1.02 (1.01) cycles
     - 1.02 (1.01) cycles
   * - supply power over the judged cycles, corrector clock off
     - 3.655 mW
     - 2.586 mW
     - 5.185 mW
   * - -20 ps step from lock, transistors against the mean of nine model starts, 20 cycles
     - 7.76%
     - 11.07%
     - 11.93%
   * - the same, each start alone
     - 5.2 to 10.3%
     - 9.7 to 16.3%
     - 9.4 to 14.4%
   * - first comparison after the divider's release in the first pass, before the bench placed it
     - -4.2 ps
     - +15.8 ps
     - +8.8 ps
   * - vbp at the release, against its operating point; second pass against first
     - 108.47 against 108.31 mV; within 0.001 mV
     - 94.49 against 94.31 mV; within 0.001 mV
     - 126.01 against 125.92 mV; within 0.001 mV
   * - run time on one core, in the whole CI run
     - 33.4 minutes
     - 31.7 minutes
     - 31.0 minutes

The figures are from the loop bench in the whole CI run (``signoff run``, schematic and fitted model), with the
half and quarter cells and the sigma-delta stepping a quarter unit. The loop's lock bound takes two of those steps
for the sigma-delta (5.15 ps at tt, 5.82 ps at ss, 5.47 ps at ff). The bench holds
bias_en high and bypasses the bias for 4 cycles, where the product's logic holds bias_en low for two reset cycles
and bypasses for 25; at ss with the logic's own bias_en and the same bypass, vbp ends 0.73 mV higher at the
release (95.22 against 94.49 mV, 28 ns runs of the loop deck). The two passes start from the same state: the same
deck run twice at ss gave identical vbp and oscillator edges. ``doc/plots/loop_step_tt.png`` draws the step from lock at tt, the transistors against the mean of the nine
model starts, from the loop bench in the whole CI run (``python3 -m benches.loop_agreement --corner tt --step``
on its summary).

Model
-----

The behavioural loop is the same deck with every analog block as a model (``model/``), fitted at each corner
to short block runs on the schematic leaves: the oscillator's period law near the target and its supply term,
the detector offset, the divider delay and the divider's first edge after a release. Its oscillator integrates its
phase and sets its own time step at its threshold crossings.

The figures hold with registers 3 to 7 and 14 written from the fit at the corner, as the model bench writes them
before the enabling write (the values are in the model's notes, ``model/README.md``, Registers and lock). The
logic does not set them itself. Left at their reset values the tracking registers give a tracking kp of 0.047
fine units, 0.4 of the 0.117 fitted at ff, so the tracking bandwidth at ff is narrower than below; the lock from
reset row gives the lock time with every register but register 0 at its reset value.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - tracking bandwidth, phase-domain loop with the logic's filter and sigma-delta, range over six needed
       fractions of every distinct sigma-delta step
     - 5.75 to 6.10 MHz
     - 5.18 to 5.56 MHz
     - 5.62 to 6.05 MHz
   * - tracking peaking, highest over the same places
     - 0.61 dB
     - 0.64 dB
     - 0.60 dB
   * - linear estimate, bandwidth and peaking (K_pd from 1 ps rms reference jitter alone)
     - 8.29 MHz, 0.37 dB
     - 7.59 MHz, 0.40 dB
     - 7.97 MHz, 0.38 dB
   * - lock from preset codes, band search and gear ladder included, target at the slowest place of the sweep
     - 3.47 us
     - 3.52 us
     - 3.14 us
   * - band searched, band locked, band steps after the search
     - 43, 43, 0
     - 53, 53, 0
     - 20, 20, 0
   * - lock from reset, the same target, every register but register 0 at its reset value
     - 4.00 us
     - 3.98 us
     - 3.06 us
   * - band searched, band locked, band steps after the search, from reset
     - 43, 43, 0
     - 53, 53, 0
     - 21, 20, 1
   * - loss-of-lock events in the 2000 cycles after lock
     - 0
     - 0
     - 0
   * - integrated jitter 1 to 100 MHz (estimate)
     - 0.58 ps rms
     - 0.63 ps rms
     - 0.64 ps rms
   * - oscillator, reference, bang-bang and sigma-delta parts of it
     - 0.36, 0.30, 0.22, 0.26 ps
     - 0.38, 0.28, 0.22, 0.36 ps
     - 0.50, 0.29, 0.22, 0.16 ps
   * - fitted fine step
     - 4.28 MHz
     - 6.00 MHz
     - 2.11 MHz
   * - measured weights of the half and quarter cells
     - 0.502, 0.248 units
     - 0.504, 0.254 units
     - 0.505, 0.242 units
   * - model bench run time under ``signoff sim``, one corner at a time, the two lock runs and the jitter run
       two at a time
     - 490 s
     - 512 s
     - 417 s

All figures are from the model bench under ``signoff sim`` at each corner's own N (26 at tt and ss, 22 at ff), with
the divider's measured first edge after a release, on fits that measure both sub-unit cells' weights. Bandwidth and
peaking come from the phase-domain loop, whose filter, integrator and dithered sigma-delta match the logic bit for
bit (an Icarus trace of 2400 cycles), run with 1 ps rms reference jitter and 1 ps rms modulation. The sigma-delta
steps a quarter unit, and the oscillator takes its whole units through the 63-unit bank and its two fraction bits
through the half and quarter cells at their measured weights, so its four steps between whole units differ
slightly. The needed level is placed at fractions 0, 0.01, 0.02, 0.25, 0.5 and 0.995 of every step whose pattern of
sizes differs, and the bench prints each place's bandwidth and peaking, the lowest and highest bandwidth, the
highest peaking and the linear estimate. With whole-unit steps the integer place peaked 3.28 dB at ss, because the
divider phase moved on a grid of one unit's edge shift (3.7 ps) that 1 ps of jitter can't spread. The tracking
gains are unchanged in fine units; the finer step cuts the sigma-delta's share of the detector's input jitter, so
the bandwidth rose from 3.2 to 5.3 MHz at ss.

At ss/0.665 V/125 C and N = 26 (``python3 -m benches.model --corner ss --vdd 0.665 --temp 125``, its own fit,
weights 0.497 and 0.255, 6.61 MHz fine step, the model divider with no lead) the loop gives 5.25 to 5.56 MHz and
0.60 dB of peaking, locks in 2.45 us with no loss of lock, and the jitter estimate is 0.76 ps rms, 0.40 ps of it
from the sigma-delta. With both cells 30% light the phase-domain loop there peaks 0.78 dB at 3.75 MHz or more; with
both 30% heavy a step of 0.025 units is left below each whole unit and the bandwidth falls to 1.84 MHz (pending
``sub_unit_weights``).

``make model-sweep CORNER=X`` runs the lock from presets at N = 22, 24 and 26 with the target at four places
between two band middles, each N on its own fit, and the phase-domain loop at each N's tracking gains;
``make model-sweep-reset CORNER=X`` runs the same locks with every register but register 0 at its reset value. Both
ran at tt, ss and ff on fits that measure the sub-unit weights and the divider's first edge.

.. list-table:: Phase-domain loop over N (``make model-sweep``)
   :header-rows: 1

   * - Corner
     - N = 22
     - N = 24
     - N = 26
   * - tt
     - 5.38 to 5.79 MHz, 0.61 dB
     - 5.25 to 5.69 MHz, 0.63 dB
     - 5.75 to 6.10 MHz, 0.60 dB
   * - ss
     - 5.29 to 5.67 MHz, 0.64 dB
     - 5.26 to 5.71 MHz, 0.59 dB
     - 5.19 to 5.56 MHz, 0.65 dB
   * - ff
     - 5.62 to 6.06 MHz, 0.60 dB
     - 5.78 to 6.16 MHz, 0.64 dB
     - 5.86 to 6.23 MHz, 0.63 dB

Over the sweep's 36 lock runs the slowest lock was 3.61 us (tt, N = 22), 3.52 us at ss, and every search ended on
the band the loop locked in. From reset the slowest of 36 was 4.08 us (tt, N = 22), 4.00 us at ss, and one search
took a band step after it (ff, N = 22). The sign-off bench takes the target at the slowest place of the first sweep
at each corner's own N (0.5 at tt and ss, 0.25 at ff). The sweep's tables are in the model's own notes
(``model/README.md``). The jitter estimate leaves out the bank switches, the bias, and the detector's and divider's
own noise, and the lock time comes from one seed of reference jitter. The lock transient and the jitter by source
at ss in ``doc/plots/model_lock_ss.png`` and ``doc/plots/model_jitter_ss.png`` predate the quarter-unit step.

Oscillator
----------

The ring has three inverter stages behind a light PMOS header whose gate is the bias output vbp. Each stage
carries a third of a 6-bit binary coarse bank and 21 of the 63 fine units, and two sub-unit cells, a half and a
quarter of a fine unit, hang on the first and second stages for the sigma-delta's two fraction bits. Every bank
unit drives its switch from an inverter drawn from the kit inverter's own devices, so no extracted network comes
with the 71 units. A higher code removes load and raises the frequency.

.. list-table::
   :header-rows: 1

   * - Crossing
     - f_min
     - f_max
     - Least band overlap
     - Supply sensitivity
     - vbp sensitivity
     - Largest sigma-delta step at 6.5 GHz
     - Half and quarter cell weights
   * - tt/0.665 V/-40 C
     - 2.960 GHz
     - 11.996 GHz
     - 32.27%
     - 14.67 MHz/mV
     - -5.11 MHz/mV
     - 0.68 ps
     - 0.507, 0.248 units
   * - tt/0.735 V/-40 C
     - 3.550 GHz
     - 14.027 GHz
     - 33.02%
     - 11.66 MHz/mV
     - -4.00 MHz/mV
     - 0.58 ps
     - 0.506, 0.248 units
   * - tt/0.665 V/125 C
     - 2.531 GHz
     - 10.046 GHz
     - 32.20%
     - 11.58 MHz/mV
     - -4.87 MHz/mV
     - 0.78 ps
     - 0.497, 0.249 units
   * - tt/0.735 V/125 C
     - 2.949 GHz
     - 11.480 GHz
     - 32.81%
     - 9.62 MHz/mV
     - -4.28 MHz/mV
     - 0.68 ps
     - 0.502, 0.249 units
   * - ss/0.665 V/-40 C
     - 2.131 GHz
     - 9.318 GHz
     - 33.36%
     - 15.28 MHz/mV
     - -5.18 MHz/mV
     - 0.95 ps
     - 0.505, 0.255 units
   * - ss/0.735 V/-40 C
     - 2.565 GHz
     - 10.980 GHz
     - 33.43%
     - 11.94 MHz/mV
     - -3.81 MHz/mV
     - 0.82 ps
     - 0.503, 0.254 units
   * - ss/0.665 V/125 C
     - 1.815 GHz
     - 7.805 GHz
     - 33.35%
     - 11.74 MHz/mV
     - -6.63 MHz/mV
     - 1.05 ps
     - 0.500, 0.257 units
   * - ss/0.735 V/125 C
     - 2.121 GHz
     - 8.969 GHz
     - 33.87%
     - 9.81 MHz/mV
     - -4.91 MHz/mV
     - 0.96 ps
     - 0.497, 0.255 units
   * - ff/0.665 V/-40 C
     - 4.146 GHz
     - 15.231 GHz
     - 30.88%
     - 13.93 MHz/mV
     - -5.21 MHz/mV
     - 0.47 ps
     - 0.504, 0.241 units
   * - ff/0.735 V/-40 C
     - 4.954 GHz
     - 17.632 GHz
     - 31.59%
     - 11.02 MHz/mV
     - -4.13 MHz/mV
     - 0.40 ps
     - 0.502, 0.241 units
   * - ff/0.665 V/125 C
     - 3.542 GHz
     - 12.718 GHz
     - 31.16%
     - 11.45 MHz/mV
     - -4.40 MHz/mV
     - 0.55 ps
     - 0.501, 0.241 units
   * - ff/0.735 V/125 C
     - 4.119 GHz
     - 14.431 GHz
     - 32.15%
     - 9.47 MHz/mV
     - -3.63 MHz/mV
     - 0.48 ps
     - 0.503, 0.243 units

Each row is one dco bench run at that crossing in the whole CI run (schematic), 4.2 to 5.2 minutes each. The
sensitivities are good to about 10%, because earlier runs of the same code scattered more. The sigma-delta's step
is read in the band nearest 6.5 GHz, at codes 32, 32.25, 32.5, 32.75 and 33 with code 32 read between them to take
out drift, and printed as the divider edge that its largest step moves in one reference cycle with N = 26; the
plan holds it to 1.3 ps, and the worst is 1.05 ps at ss/0.665 V/125 C. The weights are read against one fine unit
in the same run. The fine unit near 6 GHz is 3.0 to 4.3 MHz over tt's crossings and 5.6 to 6.0 MHz at ss/0.665
V/125 C (band tables), so a quarter step is 0.8 to 1.5 MHz. The oscillator follows the supply closely, so a
regulated oscillator supply is the first step beyond this design. Its tuning curves at tt are in
``doc/plots/dco_tuning.png``.

.. list-table::
   :header-rows: 1

   * - Bias figure
     - tt
     - ss/-40 C
     - ss/125 C
     - ff/125 C
   * - vbp drop from leakage into the filter
     - 0.049 mV
     - 0.033 mV
     - 0.104 mV
     - 0.091 mV
   * - filter corner
     - 115.7 kHz
     - 91.6 kHz
     - 90.6 kHz
     - 150.7 kHz
   * - oscillator offset after the start-up bypass
     - 0.34 MHz
     - 0.26 MHz
     - 0.35 MHz
     - 0.89 MHz
   * - after a 15 mV kick and a 100 ns bypass
     - 0.34 MHz
     - 0.27 MHz
     - 0.45 MHz
     - 0.89 MHz
   * - after a 15 mV kick without bypass, time to 1 MHz
     - 5.9 us
     - 7.5 us
     - 7.0 us
     - 4.9 us

The bias figures come from the bias cell bench with the ring's three headers as the load on vbp (schematic),
converted to MHz with the vbp sensitivity it measures on the oscillator. vbp is 108.4 mV at tt. The off bank
units' bottom plates stay within 0.6 mV over 300 ns at ff/0.735 V/125 C, and the oscillator moves 0.55 MHz
(dco_fine cell bench with a 300 ns hold).

Reference buffer and detector
-----------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - refo 10-90% rise and fall
     - 13.3 ps and 11.8 ps
     - refbuf cell bench, tt
   * - refo rise
     - 14.3 ps and 12.6 ps
     - refbuf cell bench, ss and ff
   * - refo duty
     - 49.4%
     - refbuf cell bench, tt
   * - refo to refob skew, rising and falling
     - -0.42 ps and -1.82 ps
     - refbuf cell bench, tt
   * - refo and div 10-90% rise at the detector's pins
     - 7.4 and 7.3 ps (tt), 7.8 and 7.9 ps (ss), 7.4 and 7.6 ps (ff)
     - bbpd cell bench
   * - nominal threshold after an early and a late call
     - +0.45 and +0.48 ps (tt), +0.69 and +0.72 ps (ss), +0.10 and +0.06 ps (ff)
     - bbpd cell bench
   * - slowest resolve at 0.1 ps from the threshold
     - 51.9 ps (tt), 66.5 ps (ss), 48.9 ps (ff)
     - bbpd cell bench
   * - latch call 300 ps after refo against the flop's call
     - the same in 4 of 4 cases a corner
     - bbpd cell bench, tt, ss and ff
   * - static phase offset over 20 mismatch samples and both previous calls (no trim)
     - worst 1.10 ps (tt), 1.55 ps (ss), 0.88 ps (ff)
     - bbpd bench, whole CI run
   * - threshold after a late call minus after an early call
     - within 0.07 ps (tt), 0.11 ps (ss) and 0.07 ps (ff) over the 20 samples
     - bbpd bench, whole CI run

The reference is assumed to be a 250 MHz sine of 0.7 V peak to peak from 50 Ohm, AC-coupled on chip into a
self-biased inverter. The detector is a StrongARM sampler on the rising refo edge with an always-on 1-fin NMOS
across its two tail nodes, as a sense-amplifier flip-flop has, so that the winning side keeps a path to the tail
once div and divb have moved on and the call holds. A NAND SR latch follows, and the kit's falling-edge flop
DFFLQNx1 clocked by refo retimes the call for the logic. div and divb pass two inverters each, the first of 3
fins for the divider's 7 ps edges, to delay them by the sampler's aperture.

The detector bench measures the static phase error where the loop has it. The loop's own reference buffer, from
the loop's 50 Ohm source, and the divider's output stage drive the detector, whose refo also loads the corrector
pulse generator's input inverter. Both edges are read at vdd/2 at the detector's pins. Every test comparison
follows a real comparison one reference period earlier with div 20 ps early or late, and its call is the flop's
output read before the logic's next rising refo. The threshold is searched in one transient a sample, paused at
each call. The steps are at most 2 ps through each comparison's edges and 2.9 ps elsewhere, since at the loop's
2.9 ps throughout the calls scattered and the threshold read about 0.43 ps low (bbpd bench, tt). The bench takes
6.8 to 7.3 minutes a corner on one core under ``signoff sim`` with the three corners side by side, and 8.8 to 9.6
minutes in the whole CI run. The fit takes the model detector's offset from the same search with no mismatch, as
the mean of the two previous calls' thresholds.

The transistor loop itself reads its detector's threshold 0.26 to 0.50 ps below that offset (0.18 against 0.44 ps
at tt, 0.45 against 0.73 ps at ss, -0.43 against 0.07 ps at ff, loop bench in the whole CI run), as the detector
bench did when it took the loop's 2.9 ps steps through the edges. The loop's figure carries that step error, and
the offset of the circuit is the detector bench's.

Divider
-------

The divider is a TSPC divide-by-2 followed by a counter of seven inverting TSPC flops whose feedback corrects
any state within seven counter edges, q0 = q3 q5 + q0 (q4b + sel12 q5 + sel13 q6b). Reset empties the fifth
flop's dynamic node in every high clock phase, so q4 is held high and within seven counter edges the counter
rests in the state just after div's rising edge (div high). After the release div first rises on counter edge
N/2, a whole divider period later, at every N, so the loop's first comparison after a release lands near zero
phase error. The output stage (divout) splits the last flop's output into div and divb through an inverter and a
pass gate side by side, held together by a weak cross-coupled pair, so both lie three stages behind it. It has
121 transistors.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - every one of the 128 counter states reaches the N cycle
     - within 7 counter edges (14 input periods) at N = 22, 24 and 26
     - counter cell bench, tt, ss and ff
   * - count from reset
     - 22, 24 and 26 exactly
     - counter cell bench, tt, ss and ff
   * - first div edge after a release, in counter edges
     - 11, 12 and 13 (N/2) at N = 22, 24 and 26
     - counter cell bench, tt, ss and ff
   * - first div edge after a release, against the 4 ns divider period at the corner's N
     - 3.878 ns (tt), 3.889 ns (ss), 3.835 ns (ff); lead of 1 oscillator edge at each
     - divider cell bench
   * - counter settling at 3.4 GHz (N = 22, 24, 26)
     - 41.6, 37.3, 39.8 ps (tt), 47.3, 42.5, 45.4 ps (ss), 37.9, 34.1, 36.1 ps (ff)
     - counter cell bench
   * - highest input frequency, div2 alone
     - 28 GHz (tt), 24 GHz (ss), 30 GHz (ff), 37 GHz (ff/0.735 V/-40 C)
     - div2 cell bench, 1 GHz steps
   * - highest input frequency, div2 with the counter
     - at least 32, 28, 32 and 32 GHz (tt, ss, ff, ff/0.735 V/-40 C) at every N
     - divider cell bench, 2 GHz steps to 32 GHz
   * - count at the band search's top trial frequency, 17.65 GHz
     - exactly 22, 24 and 26
     - divider cell bench, ff/0.735 V/-40 C
   * - divider delay, oscillator edge to div
     - 59.7 ps (tt), 68.3 ps (ss), 54.2 ps (ff)
     - divider cell bench
   * - div rise against divb fall, and div fall against divb rise, at the detector's pins
     - +0.13 and +0.57 ps (tt), +0.29 and +1.02 ps (ss), +0.03 and +0.28 ps (ff)
     - divider cell bench
   * - divider delay at the other crossings, before the output stage
     - 78.70 ps (ss/125 C), 45.31 ps (ff/0.735 V/-40 C), 57.85 ps (ff/0.665 V/125 C)
     - divider cell bench

A high counter flop output sags from 0.70 V to between 0.45 and 0.58 V while the clock is low (counter cell
bench, tt), by charge sharing with the output stack node. Counting stays right from 1.6 GHz up, and the state is
read in the clock-high phase.

Duty-cycle corrector
--------------------

The tap is AC-coupled into the tuner, whose legs shift its DC level ahead of a slicer NAND drawn from lvt devices
and a quantizing inverter chain. The fine legs are binary from 3.2 MOhm, and two range legs a side (leg A 50 kOhm,
leg B 51.5 kOhm, each worth 64 fine codes, B on only together with A) extend them. The tuner inverts the clock,
so a 40% input gives 60% at ``clk_out``. The coupling node also pulls the duty toward 50% by itself: at code 0
the tuner's output stays within 40.3 to 59.8% (tt), 46.2 to 54.7% (ss) and 31.9 to 68.4% (ff) for tap duties
from source duties of 4 to 96%, since a pulse shorter than the edges at that node reaches it as a small symmetric
bump. Nearer the ends this no longer holds (a 97.90% tap gives 20.95% at tt), and the tuner passes no clock at
code 0 from a runt tap that crosses vdd/2 without reaching the far rail.

The pulse generator's swap exchanges the clock phases ahead of the clock gate, so the gate, both detector halves
and the comparator are chopped together. Both swap states hold the same whole pulse count in every window: 13 at
6.5 GHz (tt, ss) and 11 at 5.5 GHz (ff). The comparator drives ``decided``, and the capacitors' clear starts on
it, or after about 200 ps when no decision comes. The window register is also reset once refo has been low for
0.9 to 1.6 ns, so a window that a parked ``clk_out`` froze open is strobed once with its parked level and cleared,
and the next window opens cleanly. With ``cal_en`` low the clock path ahead of the detector is held: the
complement stage is a NAND with ``cal_en`` next to its output, and both pass gates open only with ``cal_en``. The
``swap`` and ``cal_en`` lines reach only one small inverter each inside the pulse generator, and the clock gate,
the NAND and the two pass gates' selects are driven from local lines, each pass gate by a NAND and an inverter of
equal size, so the swap null does not depend on how the logic drives those lines.

Calibration runs a resistance SAR, then a sign decision and two binary searches a side, one per swap state. Both
searches use one scale of 136 codes a side: 64 fine codes alone, 64 with leg A, and fine codes 0 to 7 with legs A
and B. The ranges are tried upward, leg B only once leg A is kept. The pair is averaged once at the end, a half-code tie going to the even code, and the
clock is gated off 25 reference cycles after the start. The calibration raises the out-of-range flag of a side
when either search ends at the top of its scale. The comparator also drives ``tick``, which flips on every
comparator clock. A decision window in which tick did not flip saw no running ``clk_out``. Under a trial code the
calibration reads it as the trial having flipped the duty. With no correction applied it ends the calibration at
once with both flags (``dcc_range`` 11, no readable clock) and parks the tuner on every leg of its N side, so
``clk_out`` is held high. The trim is not tracked after calibration: a later change of temperature or supply can
take the pulse-width difference past the specification's 2%, and a write of register 0 with bit 2 set (bit 1, the
corrector enable, kept set) calibrates again while locked.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pulse-width difference after trim, 4 seeds at 40% and 60%
     - Mean, signed
     - Seed 1 at 40%: search codes, resistance code
     - Seed 1 at 60%: search codes, resistance code
   * - tt, 6.5 GHz
     - 0.004 to 0.364%
     - +0.031%, 4 of 8 positive
     - -17, -25; 12
     - 43, 35; 14
   * - ss, 6.5 GHz
     - 0.026 to 0.293%
     - +0.018%, 4 of 8 positive
     - 2, -9; 21
     - 24, 13; 22
   * - ff, 5.5 GHz
     - 0.024 to 0.478%
     - +0.344%, 8 of 8 positive
     - -63, -64; 8
     - 88, 86; 8

Every row is the corrector bench in the whole CI run (``signoff run``) on the schematic, with mismatch and the
calibration logic co-simulated. It took 27.2 to 29.0 minutes a corner there, two calibrations at a time, and a
calibration took 327 to 516 s. Run alone under ``signoff sim`` with the three corners side by side, it gave the
same figures in 22 to 23 minutes a corner. Each case measures the duty at the tap (39.46 to 40.29% and
60.34 to 61.50% over the three corners) and fails when the tap has stopped. No calibration at 40% or 60% raised
the out-of-range flag. At ff the searches ended at 44 to 102 codes, half the difference of each pair gives an
offset of 15.4 codes rms (8.1 at tt, 7.8 at ss), and the largest applied code plus 3 sigma is 134.3, 0.7 codes
under the scale's 135 on four seeds (70.8 codes under at tt, 89.7 at ss). The table's figures and margins are from
the whole CI run after half-code ties went to the even code, in which a calibration took 358 to 529 s.

The inputs beyond the range are of two kinds, and ``flag_beyond_range`` reads both. The stopped taps at 0% and
100% end after two reference cycles with both flags and ``clk_out`` held at a rail. A running tap just beyond the
reach is a runt that parks ``clk_out`` at code 0, so the calibration finds no clock at its first read and also
raises both flags: 2.44 and 97.72% at tt, 3.18 and 94.75% at ss, and 1.15 and 99.51% at ff (seed 1). Both sides
park ``clk_out`` low before the end, so the logic can't tell them apart, and both flags stand for a clock the
tuner can't pass. Where these runts lie depends on the mismatch draw, and at ff without mismatch no running tap
parks ``clk_out``. Every tap that the tuner passes at code 0 is brought to 50% by the full scale of its correcting
side, or parks ``clk_out`` there, which the calibration reads as a flip. The running taps farthest from 50% at code
0 (18.6 and 81.6% at tt, 28.7 and 71.3% at ss, 13.8 and 86.2% at ff) calibrate without a flag to 49.99 to 50.72%
at ``clk_out`` (corrector bench with ``--running``, seed 1, ``signoff sim``, on the cells before the pulse
generator's local drivers), and these run in ``make dcc-extremes``. Taps just inside the reach's end calibrate
without a flag but off 50%, by +3.98% of the period at a 95.79% tap (tt) and by +4.89% and -2.70% at 99.02% and
3.23% taps (ff), since one code moves the duty by about 5% there.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - tuner step a code near 50%
     - 0.172% (tt, 6.5 GHz), 0.246% (ss, 6.5 GHz), 0.097% (ff, 5.5 GHz)
     - dcc_tuner cell bench, all 272 codes, 50% tap
   * - largest step across a range boundary
     - 0.161% (tt), 0.458% (ss), 0.093% (ff)
     - dcc_tuner cell bench, all 272 codes, 50% tap
   * - ``clk_out`` duty over the whole scale, 50% tap
     - 30.85 to 66.74% (tt), 19.72 to 76.40% (ss), 39.20 to 59.93% (ff), no code parks
     - dcc_tuner cell bench, all 272 codes
   * - tuner reach in tap duty, stopped runs excluded
     - 3.8 to 94.7% (tt), 12.1 to 89.8% (ss), 3.4 to 97.7% (ff)
     - dcc_tuner cell bench ``--reach``, 22 source duties
   * - running taps that park ``clk_out`` at code 0, no mismatch
     - 0.03 to 0.28% and 98.44 to 99.36% (tt), 1.13 to 5.97% and 94.89 to 99.04% (ss), none (ff)
     - dcc_tuner cell bench ``--reach``, source duties 0.02 to 0.2% apart near both ends
   * - running taps at which the correcting side's top parks ``clk_out``
     - 12 (tt, at 35% and below and at 70% and above), 13 (ss, among them 40% and 60%), 13 (ff, at 30% and below and
       at 75% and above)
     - dcc_tuner cell bench ``--reach``
   * - residue after swapping, 50% clock from a 12 ps linear ramp
     - +0.195% (tt), +0.455% (ss), +0.135% (ff) of the period
     - dcc_detector cell bench in both swap states
   * - residue after swapping, ``clk_out`` from the tuner and output buffer, 50% tap
     - -0.071% (tt), -0.100% (ss), +0.110% (ff), with ideal control lines and with the lines driven as in the
       corrector alike
     - dcc_detector cell bench ``--case clock``
   * - resistance SAR after single windows at 50%
     - 12 (tt), 20 (ss), 8 (ff) of 31
     - dcc_detector cell bench ``--case sar``
   * - window after one in which ``clk_out`` was parked high or low
     - decides right at tt, ss and ff
     - dcc_detector cell bench ``--case parked``
   * - output buffer 10-90% rise and fall into 20 fF
     - 13.95 and 13.56 ps (tt), 16.07 and 15.78 ps (ss), 12.41 and 12.20 ps (ff)
     - outbuf cell bench, before the load was scaled by cap_scale
   * - comparator at +-0.1 mV with the clear running
     - 3 of 3 right, decided within 55.8 ps, clear 14.3 ps later
     - dcc_comparator cell bench, tt
   * - comparator input-referred offset, seeds 1 to 8, ff
     - 15.4 mV rms, largest 26.1 mV, mean +6.1 mV; 0.02 mV without mismatch
     - dcc_comparator cell bench ``--case offset``
   * - detector ve - vo at equal pulses at its pins, seeds 1 to 8 drawn on the detector alone, ff
     - 9.4 mV rms about zero, mean -1.1 mV; +4.1 mV without mismatch, which the swap cancels
     - dcc_detector cell bench ``--case offset``, the bench's 12 ps linear-ramp clock
   * - phase select with cal_en low
     - clks within 0.7 mV, clkb within 34.3 mV (tt), 32.8 mV (ss), 36.5 mV (ff)
     - static case of the detector cells
   * - 20 mV threshold shift on one comparator input device, 50% input, no mismatch
     - searches at -17 and +20, final tn 2, 0.663% of the period, no flag
     - ``make dcc-offset``, tt, on the earlier 127-code scale and cells
   * - reference phase swept over one clock period (refo at 0, 38, 77 and 115 ps), seed 1
     - 0.133 to 0.469% of the period, no flag
     - ``make dcc-phase``, tt, on the earlier 127-code scale and cells

The swap residue with the real ``clk_out`` comes from the phase select's swap 1 path (the complement NAND and the
pass gate from ``clkb``). With its gates on local lines the null is the same for ideal and driven control lines,
and the NAND at 11:12 centres it, with -0.071% at tt and about 0.1% left at ss and ff by the way every sizing
moves it from corner to corner. The complement phase still passes one gate more than the true phase. Paths of
equal depth through like gates left more (+0.61%, +0.54% and +0.84% with the linear ramp), because a gate that
reads ``clk_out`` ahead of the split keeps its whole distortion in both swap states. The corrector's results lean
positive by more than the cell's null, most at ff, and that part is not explained.

Away from a 50% tap the correcting side's top codes can still park ``clk_out``, so the tuner does not yet meet
the plan's aim that no code stops the clock. The scale ends at 135 because legs A and B with fine codes from 16
up parked ``clk_out`` at ss with a 50% tap. The tuner has not run at the ss/125 C and ff/-40 C crossings. The
calibration's range choice leaves the logic as ``tuner_range`` and reaches the tuner's range legs (rp, rn)
through the corrector level and the analog top.

Logic
-----

The logic runs on the buffered reference: a start-up sequencer with the bias bypass, a binary band search by
divider count (8 settling cycles a trial, windows of 32 cycles for the first four bits and 128 for the last two,
ties kept and dropped in turn, the last count error setting the starting fine code and stepping one band either
way when that code falls within 8 units of an end), the PI filter with a Q6.15 integrator and a dithered
first-order sigma-delta to a quarter unit (its whole units drive the 63-line thermometer and its two fraction bits
the half and quarter cells), a gear ladder stepping on 16 quiet cycles (no run of equal decisions over 9, and at least 4 changes of
decision among them) with kp halved and ki quartered, lock after 32 quiet cycles in tracking, loss of lock from the fine code held at an end
or a divider count drift of two since tracking began (read on the falling reference edge), a new band search
after any loss of lock (from presets too), the corrector's
calibration, and the register port. The register map is in ``rtl/README.md``. Register 14, the fine units a
count of the search's last 128-cycle window with three fractional bits, should hold round(N x 250 MHz / (16 x
fine step)), about 8.5 units at ss and 17 at ff; it resets to 14 units (0x70), and the benches write the value
fitted at their corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - failed checks
     - 0
     - logic bench (Verilator, behavioural loop and corrector)
   * - cases run
     - 37
     - logic bench
   * - slowest lock over a sweep of 168 targets
     - 3.96 us
     - logic bench case search_sweep
   * - needed code on a quarter (32.25) and just under a whole unit (32.995), mean applied level
     - 32.2500 and 32.9951, lock in 0.70 and 0.69 us
     - logic bench cases need_quarter_32p25 and need_under_whole_32p995
   * - outputs unknown after reset
     - 0
     - Icarus reset test

Power
-----

.. list-table::
   :header-rows: 1

   * - Block
     - Power
     - Run
   * - whole analog loop in lock, corrector clock off
     - 3.658 mW (2.589 mW at ss, 5.188 mW at ff)
     - whole loop bench (``make loop``), tt and ss (schematic)
   * - oscillator with taps
     - 3.42 mW
     - dco_stage cell bench, tt, 6.52 GHz
   * - divider
     - 12.69 uW
     - divider cell bench, tt, 6.5 GHz
   * - reference buffer
     - 5.2 uW
     - refbuf cell bench, tt
   * - tuner and output buffer
     - 118 uW
     - dcc_tuner and outbuf cell benches, tt, 6.5 GHz

The logic's power awaits the flow's power report.
