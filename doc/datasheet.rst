iwadcc datasheet
================

iwadcc is a 5.5 to 6.5 GHz bang-bang digital PLL with a duty-cycle corrector on the ASAP7 predictive 0.7 V
FinFET kit. Every figure below is from the schematic (pre-layout, estimated wire loads of 0.15 fF a net) and
names the bench and corner that made it. The corners are tt (0.7 V, 25 C), ss (0.665 V, -40 C) and ff
(0.735 V, 125 C). Random jitter, the model's loop dynamics and the calibrated duty error are not given yet,
because their benches are not built.

Closed loop
-----------

The loop runs from preset codes in gear 2 of six, with the logic co-simulated through d_cosim and every
bridge and gate delay set to 15 ps. Lock is judged from the waveforms: over the last 10 reference cycles the
phase error (div against refo at the detector's inputs) stays inside the gear's limit cycle and every divider
period holds N oscillator periods.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - behavioural loop, all five blocks as models, N = 26
     - locked, settled in 36 cycles from a -19 ps start
     - loop bench with every block as its model, tt
   * - loop latency D, reference edge to the new code at the oscillator
     - 1.01 reference cycles
     - loop bench with every block as its model, tt
   * - whole transistor loop, N = 26
     - not locked: the oscillator ran 35 to 60 MHz above target and the error grew by 36 ps a cycle
     - loop bench, tt (646 devices)
   * - run time of the whole transistor loop
     - 78 minutes for 323 ns (14.5 s a simulated ns on one core)
     - loop bench, tt

The whole transistor loop does not lock yet, so the latency on transistors, the settling cycles and the power
in lock are not measured. The preset codes came from short open-loop runs in the same deck, which did not
see the bias disturbed by the logic's reset and its start-up bypass, so the oscillator ran faster in the long
run than those runs promised. The run time alone rules out 50 cycles
within 20 minutes a corner: at 14.5 s a simulated nanosecond the 262 ns of a run with the shortened start-up
takes about an hour.

Oscillator
----------

The ring has three inverter stages (pmos 410 and nmos 340 fins at 40 nm) behind a light PMOS header whose gate
is the bias output vbp. Each stage carries a third of a 6-bit binary coarse bank (9.8 fF and 10 fins a unit of
weight) and 21 of the 63 fine units (0.82 fF on a 2-fin switch), and a kit inverter drives every control line.
A higher coarse or fine code removes load and raises the frequency. The oscillator has 236 transistors, 189 of
them in the fine bank.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - lowest frequency of the lowest band
     - 4.953 GHz at the fastest crossing (ff/0.735 V/-40 C)
     - dco bench, ff/0.735 V/-40 C
   * - highest frequency of the highest band
     - 7.771 GHz at the slowest crossing (ss/0.665 V/125 C)
     - dco bench, ss/0.665 V/125 C
   * - least band overlap
     - 30.6 to 34.1% over the crossings run
     - dco bench, every crossing of tt and ss, ff/0.735 V/-40 C
   * - same-code spread S (ss/0.665 V against ff/0.735 V, both temperatures)
     - 2.76 at code 0, 2.32 at code 63
     - dco bench with the first-guess bank, codes 0 and 63
   * - range f(63)/f(0) at the band ends
     - 3.98, against 3.59 for 1.3 S
     - dco bench, tt/0.7 V/25 C
   * - fine step at 6 GHz
     - 3.6 to 3.7 MHz (tt), 6.0 MHz (ss/125 C), 2.1 MHz (ff/-40 C)
     - dco bench band tables
   * - fine step at tt by band
     - 0.90, 1.42, 2.51, 5.28 and 11.1 MHz at bands 0, 16, 32, 48 and 63
     - dco bench, tt/0.7 V/25 C
   * - 6.5 GHz at tt
     - coarse 44, fine 27, 4.3 MHz a unit
     - dco_fine cell bench, tt
   * - oscillator power with its taps loaded
     - 3.42 mW at 6.52 GHz
     - dco_stage and dco benches, tt
   * - bias output vbp, filter corner and settling
     - 110 mV, 77 kHz, 9.7 us without the bypass and 81 ns with it
     - bias cell bench, tt

The heavily loaded ring is slower hot than cold, unlike a lightly loaded kit inverter, so its slowest crossing
is ss/0.665 V/125 C and its fastest ff/0.735 V/-40 C. The same-code spread is larger than the 1.7 to 2.0 that
the plan assumed, which is why the fine step at 6 GHz exceeds 3 MHz. A two-setting header current would
roughly halve both. Its tuning curves are in ``doc/plots/dco_tuning.png``.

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
   * - detector decision at div early and late by 5 ps and 1 ps
     - right sign at all four
     - bbpd cell bench, tt, ss and ff
   * - systematic detector offset
     - -0.04 ps, 0.82 ps and 0.27 ps
     - bbpd cell bench, tt, ss and ff
   * - static phase offset over 20 mismatch samples (no trim)
     - -1.76 to 0.74 ps, worst 1.76 ps
     - bbpd bench, tt, seeds 1 to 20

The reference is assumed to be a 250 MHz sine of 0.7 V peak to peak from 50 Ohm, AC-coupled on chip into a
self-biased inverter. The retiming flop is the kit's falling-edge flop DFFLQNx1 clocked by refo. The
StrongARM samples about 11 ps after the refo crossing, so div and divb pass two inverters each to align
them, which brings the systematic offset under 1 ps at all three corners.

Divider
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - div2 toggles at 6.8 GHz and 5.0 GHz from both states and from mid-rail
     - yes
     - div2 cell bench, tt, ss/-40 C, ff/125 C, ss/125 C, ff/-40 C and ff/0.665 V/125 C
   * - count at N = 22, 24 and 26
     - 22, 24 and 26 exactly
     - counter cell bench, tt and ss
   * - counter settling at 3.4 GHz (N = 22, 24, 26)
     - 32.9, 27.5 and 23.8 ps
     - counter cell bench, tt
   * - divider delay, oscillator edge to div
     - 56.7 ps, 64.8 ps and 51.6 ps
     - divider cell bench, tt, ss and ff
   * - divider delay at the other crossings
     - 76.2 ps (ss/125 C), 43.7 ps (ff/-40 C), 56.1 ps (ff/0.665 V/125 C)
     - divider cell bench
   * - transistors
     - 106
     - divider cell bench

The counter is a Johnson chain of seven TSPC flops with one complex feedback gate. After the counter's reset is
released, div rises on the fourth counter clock edge at every N.

Duty-cycle corrector
--------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - tuner duty at tn = tp = 0, 50% input
     - 50.9%
     - dcc_tuner cell bench, tt, 6.5 GHz
   * - tuner range (tp = 63 to tn = 63)
     - 21.8 to 89.3% at 6.5 GHz, 29.2 to 75.0% at 5.5 GHz
     - dcc_tuner cell bench, tt
   * - tuner step next to 50%
     - 0.42% (tn) and 0.49% (tp)
     - dcc_tuner cell bench, tt, 6.5 GHz
   * - tuner range
     - 34.8 to 65.3% at 6.5 GHz, 38.0 to 61.8% at 5.5 GHz
     - dcc_tuner cell bench, ff
   * - tuner at the end codes
     - the clock stops at tn = 63 and tp = 63
     - dcc_tuner cell bench, ss
   * - output buffer 10-90% rise and fall into 20 fF
     - 13.95 and 13.56 ps (tt), 16.07 and 15.78 ps (ss), 12.41 and 12.20 ps (ff)
     - outbuf cell bench
   * - pulses in a refo window, refo phase swept over one clk period
     - 13 even and 13 odd at 6.5 GHz, 11 and 11 at 5.5 GHz, none cut
     - dcc_pulsegen cell bench, tt
   * - detector after one window, r code 12
     - ve 349 mV and vo 408 mV at 45% duty, 414 mV and 342 mV at 55%
     - dcc_detector cell bench, tt
   * - comparator at +-2 mV
     - 4 of 4 right, decision in 17.8 ps
     - dcc_comparator cell bench, tt

The tuner misses two of its targets at the corners: its step near 50% is 0.42 to 0.50% of duty at tt against
0.25%, its range at ff is 38 to 62% at 5.5 GHz against 30 to 70%, and at ss its end codes stop the clock.
The duty moved by one code changes about fivefold between ss at 6.5 GHz and ff at 5.5 GHz, so six bits a
side can't meet both the range and the step. This is open in ``signoff/pending``.

Power
-----

.. list-table::
   :header-rows: 1

   * - Block
     - Power
     - Run
   * - oscillator with taps
     - 3.42 mW
     - dco_stage cell bench, tt, 6.52 GHz
   * - divider
     - 12.7 uW
     - divider cell bench, tt, 6.5 GHz
   * - reference buffer
     - 5.2 uW
     - refbuf cell bench, tt
   * - tuner and output buffer
     - 118 uW
     - dcc_tuner and outbuf cell benches, tt, 6.5 GHz

The supply power of the whole loop in lock (row power) is not measured, because the transistor loop does not
lock yet. The block figures above add to about 3.6 mW against the 20 mW limit.
