Design failures
===============

Each entry gives what failed, its cause and the fix. Figures name the bench and corner that showed them.

Reference buffer output stuck
-----------------------------
The first refbuf split its output with a 1-fin inverting branch against a 2-fin cross-coupled pair. The pair
won and refo never toggled (refbuf cell bench, tt). The last gain stage was raised to 4 fins, the inverting
branch to 3 fins and the cross pair cut to 1 fin.

Latches without an operating point
----------------------------------
The operating point failed on the refbuf and bbpd latches (refbuf at tt, bbpd at ss) and on the counter's
dynamic nodes (tt), and div2 hit a singular matrix at ss. Regenerative and dynamic nodes have no unique DC
solution. The detector benches ramp the supply from 0 over 50 ps, and the divider benches start with ``uic``
and ``.ic`` on the internal nodes. A 1 TOhm shunt on every node made it worse.

Time step too small
-------------------
A 5 ps maximum step aborted the refbuf bench at the input node, and the divider bench collapsed its step at
ff/-40 C on the 100 Ohm clock source. Both benches now use a 2 ps maximum step.

Counter stuck in its reset pattern
----------------------------------
The first feedback taps of the Johnson counter were found with a logic model that took the first flop as
non-inverting. Every TSPC flop of the counter inverts, so the counter stayed in its reset pattern. The taps were
searched again with inverting flops (q5, q4b and q6b).

Glitch on a held-high TSPC output
---------------------------------
A counter flop output that should have stayed high dipped to 0.28 V at the rising clock edge (counter cell
bench, tt), from charge sharing with a discharged stack node and a race with the dynamic node. The NMOS gated
by the dynamic node was moved to the output side and the middle stage was given 2-fin NMOS.

Mismatch draws of zero
----------------------
The first mismatch helper drew ``gauss(0, vth_sigma, 1)``, whose spread is relative to a zero nominal, so every
draw was zero, and on the kit cells the appended parameter landed inside the ``$X=`` comments of the device
lines. The detector's mismatch bench showed the same offset for every seed. The draw is now
``agauss(0, vth_sigma, 1)`` and the comments are cut before the parameter is added. A test checks that two
seeds give different draws.

Shared kit-cell file
--------------------
Benches running together rewrote one shared file of kit cells, so a bench could read another bench's half-written
file (``unknown subckt INVx1_ASAP7_75t_R``). Each set of kit cells now has its own file, renamed into place.

Oscillator without an operating point
-------------------------------------
With a forced node or the ring at its balance point, the operating point fell into gmin stepping and at
ss/-40 C failed outright (dco bench). The oscillator benches skip the operating point: every source ramps from
0 in 20 ps, a 0.5 mA pulse of 10 ps on n0 starts the ring, and vbp comes from a separate run of the bias.

Slow start with floating bank plates
------------------------------------
The bottom plates of switched-off bank units float, and the start took about 36,000 iterations a point. A
1e8 Ohm shunt on every node (``rshunt``) cured it; results agree with 1e10 Ohm to 0.01%.

Header at zero drain voltage
----------------------------
Steps above about 4 ps stopped the run with "timestep too small" on the stage's internal supply node at
ff/-40 C, where the header passes through zero drain voltage. 150 fF of decoupling on that node and a 3.5 ps
step cap fixed it.

Noisy frequency readings
------------------------
A single period on ``tap_div`` varied by 0.15 ps, which made the fine tuning curve non-monotonic. The
frequency is now read on ring node n0 (0.03 ps) after three periods of settling.

Bias moved by header gate leakage
---------------------------------
Through a 1 MOhm filter resistor, the header's gate leakage moved vbp by 10 to 30 mV. The filter is now
400 kOhm with 5 pF (77 kHz).

Empty kit subcircuits in a netlist
----------------------------------
The kit buffer symbols were of type ``subcircuit``, so xschem wrote an empty ``.subckt BUFx2_ASAP7_75t_R``
into the tuner's netlist, and the tuner needed about 25 iterations a time point. The kit symbols are now of
type ``primitive``, and the control lines of the tuner and the bias use pairs of kit inverters.

Tuner legs too strong
---------------------
With a 25 kOhm top leg the tuner's step was 0.9% of duty and the clock stopped beyond about code 24
(dcc_tuner cell bench, tt). Every leg resistor was doubled.

Pulse generator too slow to simulate
------------------------------------
The first pulse generator, built from kit flops, took 9 minutes for 30 ns, because a kit flop's netlist carries
825 to 1172 elements. Its flops were replaced by inverter and pass-gate half-period stages.

Comparator repeating its last decision
--------------------------------------
The SR latch loaded the StrongARM outputs directly, with a load that depended on the last decision, so only 2
of 4 decisions at +-2 mV were right (dcc_comparator cell bench, tt). Inverters now isolate the outputs ahead of
a NOR latch, and all four are right.

Odd capacitor still charging at the decision
--------------------------------------------
The first strobe fired while the last odd pulse was still charging its capacitor. The strobe was moved half a
clock period later.

Logic output wider than the co-simulation allows
------------------------------------------------
ngspice's Verilator shim addresses port bits as ``1 << i``, so a 95-bit output port did not compile, and a
64-bit port would have given wrong bits. The d_cosim wrapper splits the output word over three ports of at
most 32 bits, and the build checks the port order that Verilator produced.

Transistor loop not locking
---------------------------
The first whole transistor loop at tt ran 35 to 60 MHz above the 6.5 GHz that its open-loop preset runs had
given, and gear 2 could not pull in that much in 50 cycles (loop bench, tt). The offset came from the preset
runs, not from the loop. Their ``uic`` start kicks vbp from 108.6 to 123.8 mV within 20 ps, because the devices'
internal nodes start at zero, and their 1 ns bypass left 122.9 mV in the filter, which reads the ring about
60 MHz slow. The loop's own 100 ns bypass had removed the kick (a 31 ns open-loop run at tt: 20 ns more of bypass
gave 112.0 mV and 36 MHz more, a bypass time constant of about 14 ns). The presets are now read in the loop's own
start state, the loop's first pass corrects the fine preset when the ring is more than half a unit off, and the
bench holds bias_en high through reset, because two reset cycles with bias_en low pull vbp to 342 mV and a
6-cycle bypass leaves 163 mV. The loop then locks at tt and ss.

Loop bench stopped by its own alignment
---------------------------------------
The first loop bench stopped ngspice at the divider's first edge to rebuild the reference, and the log check took
the resulting ``simulation interrupted`` lines for a failure. The stop is gone: a first pass runs just past the
divider's release and measures the ring, and a second pass moves every reference edge after the release by a
fixed amount. The bench refuses a second pass whose divider edges do not repeat the first pass up to the moved
edge, because the ``uic`` kick on vbp is not repeatable at ss (runs of one deck started at 105.3 and 95.9 mV, and
their first comparison landed at +139.6 ps).

Loop stopped by looser tolerances
---------------------------------
With reltol 3e-3, abstol 1e-10, vntol 1e-5 and chgtol 1e-13 the whole loop stopped with a time step too small at
34.49 ns, the first reference fall after the release, with and without 1e8 Ohm node shunts (loop bench, tt). The
loop runs at the default tolerances without shunts.

Open-loop readings off at ff
----------------------------
At ff the preset segments read the ring 2 fine units away from the loop's own first pass, probably because the
bank units are read within a nanosecond of switching (loop bench, ff). The first pass now corrects the fine
preset. The loop at ff still does not lock within 50 cycles.

Counter start states not held
-----------------------------
Started with ``uic`` and ``.ic``, counter outputs set to 0 V sat at 0.16 to 0.25 V before the first edge, because
the kit drivers starting at 0 V partly clocked the counter (counter cell bench, tt). The all-state bench now takes an
operating point with every node of the start state held by ``.ic``. With the sparse solver that operating point took
34 of 38 s for 8 starts, so it runs with KLU in groups of 8 (about 2 s). One group at N = 26 (tt) found no operating
point without shunts and another (ss) failed its first step with 1e10 Ohm shunts, so a failing group runs again
with the next solver options (1e10 Ohm, none, 1e8 Ohm).

Divider sweep miscounts
-----------------------
A kit inverter starting at 0 V gave a clock pulse at t = 0, so 305 edges were seen where 304 were expected (div2
sweep, tt), and divider periods that straddle a frequency step counted N + 1 because the delay follows the
frequency. The driver nodes now start from ``.ic``, edges before the source starts are ignored, every step settles
for 4 edges and only whole periods inside a step are counted.

Acquisition at a random phase after the search
-----------------------------------------------
After the band search the loop started acquisition with the divider at a random phase, slipped cycles and never
pulled in (logic bench). The divider is now held in reset for 4 cycles and released on a reference edge at every
new start (search result and band step), and the first decision after the release is dropped.

Gear ladder stepping during a beat
----------------------------------
Clearing the run length at a gear step let the ladder step again while the loop was still beating (logic bench).
Runs of equal decisions now continue across steps.

Band step near the fine ends going back and forth
-------------------------------------------------
With band spread, the step of one band taken when fine settles within 8 units of an end went back and forth
between two bands (logic bench). It is now taken once per search, and fine restarts at 16 after a step up and 47
after a step down.

Slow beat missed by the slip count
----------------------------------
Counting slips window by window missed a slow beat: a 13 MHz step slipped one count every 500 cycles while lock
stayed asserted (logic bench). The count drift is now summed from the start of tracking.

Wrong band after the search
---------------------------
The fine preset held fine at 47 during the search windows, and 4 settling cycles put 1 in 256 targets in the wrong
band (logic bench search sweep). Fine is held at 32 during the search, every trial settles for 8 cycles, and up to two
extra one-band counts over 128 cycles follow when the fine start falls outside the bank.

Beat against a target outside the band
--------------------------------------
With a latency of 3 cycles, a loop beating against a target outside its band never held fine at an end, so no band
walk started (logic bench). Two slips of the divider count with fine in the outer third of the bank now also step the
band.

Model oscillator and its bridges
--------------------------------
Four faults of the behavioural loop came from its time step. A 1e8 Ohm node shunt leaked the oscillator model's
phase node and collapsed the step, so the model decks have no shunts. A step ending exactly on the threshold left the
bridge undecided for half a period (plus or minus 30 ps on the divider), so the model's step ends 0.02 ps past the
crossing. The 25 ps reference edges put up to 12 ps of step jitter on refo through the bridge, so the model's
reference has 1 ps edges. Every event on the oscillator's path forced a short step (39 points a cycle), and trimming
the divider path and leaving the corrector model without an output clock brought it to 7 points a cycle.

Model fit over the whole coarse range
-------------------------------------
A frequency law quadratic in the coarse code, fitted over all 64 codes, missed by 200 MHz. The fit now takes the
period law within 6 codes of the target plus the two bands around it, and misses by 0.3 to 2.8 MHz (model bench, tt,
ss, ff). Measurement windows sized for tt read a single edge at ss, so they are now sized from the slowest and
fastest settings.

Acquisition gains too small for the lock time
---------------------------------------------
An acquisition kp of 1 with ki of 0.25 did not close its pull-in spiral in 4 us (model bench, ss), so kp was raised to
4. With ki at a sixteenth of kp the ladder handed about 0.2 units of frequency error to tracking and ss locked in
7.3 us; with ki at a quarter of kp it locks in 2.85 us.

Bias moved by its own pull-up
-----------------------------
Of the 14.5 mV that vbp lost at ff/125 C, 13.6 mV came from the bias's own 4-fin low-threshold pull-up leaking
about 40 nA into the filter, and only 0.9 mV from the header gates (bias cell bench with the ring's headers as
load, ff). The pull-up is now one 1-fin SRAM-threshold device and the filter 35 kOhm with 37 pF, which leaves a
leakage drop of 0.03 to 0.10 mV over the corners. A stack of two pull-up devices left its middle node floating at
-40 C and the operating point failed, so the pull-up is a single device.

Bypass too slow for the larger filter capacitor
-----------------------------------------------
With 26 pF and a 32-fin bypass switch, 1.3 mV (6.8 MHz) was left after the 100 ns bypass (bias cell bench, tt). A
second diode branch, 32 times the first at the same current density, now joins the diode node while the bypass
runs, behind a 128-fin switch. That switch's channel charge then left 0.2 mV at ff, which a 64-fin dummy on a
delayed gate takes back. At ss/-40 C en and fast rising together stalled the time step, so the bench starts the
bypass 1 ns after en.

Start kick on vbp
-----------------
The first step of a ``uic`` start lifts vbp by about 3 mV, and the filter holds it for microseconds (dco bench). The
oscillator bench starts vbp lower by the kick that a 20 ps run measures.

Top coarse bit disturbing the stepped sweep
-------------------------------------------
In the oscillator bench that steps every setting within one run, a change of coarse bit 5 disturbed the ring for
about 3 periods, so band 32 read 140 MHz low and the overlap came out at -100% (dco bench, ff/0.735 V/-40 C). The
settle time after each step now grows with the share of the bank that switches. A stop time rounded to 6 digits
also made one crossing look like a run that ended early, so it is written to 9 digits.

Calibration stalled by a stopped clock
--------------------------------------
At ss the tuner's fine full-scale trial stopped the clock, so no decision came and the search read a stale ``dec``,
went on to the range leg and left the clock stopped after done (corrector bench, ss). The calibration now makes its
fine pass first and switches a range leg in only for a search still unflipped at fine full scale, and the fine legs
were weakened to 4 MOhm.

Range legs cancelling each other
--------------------------------
The first range scheme switched both range legs in when the two searches ended on opposite sides. The legs cancel,
so the far search lost its reach (corrector bench, tt, 60% input: codes 16 and -2). Each range leg is now worth
exactly 64 fine codes and is chosen per search, so both searches average on one 7-bit scale.

Residue after swapping in the pulse generator
---------------------------------------------
With swap acting ahead of the clock gate, a phase-select inverter sized 5:4 still left about 0.65% of the period
after swapping (dcc_detector cell bench). Sized 6:4 it leaves -0.12% (tt), -0.26% (ss) and +0.10% (ff). Two sizing
runs had written the shared pulse generator netlist at once, so every figure above was run again afterwards.

Corrector benches without an operating point at -40 C
-----------------------------------------------------
The corrector bench and the tuner bench found no operating point at ss/-40 C. The corrector bench ramps its supply
from zero, and the tuner bench carries node shunts.

Loop at tt overshooting after the bias redraw
---------------------------------------------
With the redrawn bias the presets at tt moved from fine 31 to 26, and in the sign-off run the loop went from
-15.9 ps through +16 ps and came back only to +7.4 ps by cycle 50, with no threshold crossing (loop bench, tt).
The detector called every comparison from cycle 8 on late, yet the fine code rose by about 0.3 units in 40
cycles where gear 1's ki of 0.0625 units would have moved it 2.5. The ladder had stepped to gear 2 in the middle
of the slew: a cycle counted as quiet while the run of equal decisions was at most 9 long (2D+3 for the three
cycles of latency assumed in the plan), so 8 early decisions followed by 8 late ones gave 16 quiet cycles, and
the step left the overshoot to a quarter of the integral gain. The
lock detector now also needs 4 changes of decision among its quiet cycles before a step, which a slew through
the threshold never gives (logic bench, 25 cases passing; model bench lock_us 3.28 us at tt and 2.85 us at ss).

The lock verdict's 10-cycle window then failed healthy runs of the models, because gear 1's integral limit cycle
(kp/ki of 8) takes 12 to 16 cycles with the sigma-delta, and some windows held a single threshold crossing (2 of
6 start errors at tt). The ladder's later gears are slower still. The transistor run therefore holds gear 1
with half its integral gain (kp/ki of 16) through the tracking registers, and every one of 18 model runs at tt,
ss and ff from -30 to +30 ps locked. At ff the measured 2.25 MHz fine step had chosen gear 2, whose proportional
step of 1.1 MHz can't hold a preset 2 MHz off, so the start gear is now the first whose proportional step
moves the oscillator by at most 2.5 MHz, which is gear 1 at every measured step.

Corrector out-of-range cases inside the reach
---------------------------------------------
The corrector bench's out-of-range cases fed 20% and 80% duty, but with the range legs the tuner reached both at tt
and ff, so both were calibrated (0.54% and 0.28% of the period at ff) and no flag was raised (sign-off run). The
coupling node's high-pass time constant (8 kOhm with 16 fF, 128 ps) is about one period, so the tuner restores
much of the duty by itself: at tt a 20% input comes out at 60.7% at code 0. For every input from 10% to 90% the
two full-scale settings either put the output on opposite sides of 50% or stop the clock (dcc_tuner cell bench,
reach sweep, tt, ss, ff). The out-of-range cases are now a stopped tap (0% and 100%), read for their flags alone.
A stopped tap also stops the pulse generator's window and strobe, which are clocked from clk_out, so the
comparator never fires, the calibration reads a stale decision and its chopped searches end at +127 and -127,
and no flag is raised (corrector bench, ss). The entry below gives the fix.

Kit slicer too slow at ss
-------------------------
At ss/-40 C and 6.5 GHz the tuner's coupling node swung only 0.24 to 0.68 of vdd, so the kit's NAND2xp5 slicer
never switched fully. Its output took about 35 ps to rise, the step was 0.41 to 0.56% of duty, and N code 63
stopped the clock (dcc_tuner cell bench, ss). The slicer is now a NAND drawn from lvt devices, the bias is
re-centred at 0.478 vdd and the fine legs start from 3.2 MOhm: no code stops the clock at ss or tt, and the step
near 50% is 0.233% at ss and 0.161% at tt.

Corrector bench stopped at the comparator's decision
----------------------------------------------------
With a largest step of 4 ps or more, ngspice stopped with a time step too small about 2.5 ns after a reference
edge, where the comparator regenerates (corrector bench, tt and ff). The bench now holds a 2 ps step over each
comparator decision and over the read window, and 4 ps elsewhere.

Loop stopped by a time step too small at ff
-------------------------------------------
The whole loop at ff stopped at 49.78 ns with ngspice's "timestep too small" (time step 3.75e-24 s), 16 ps
after a reference rise, with the KLU solver and a 3 ps maximum step. The same deck ran through with the sparse
solver, and with KLU at a 2.9 ps maximum step (runs to 52 ns). A loop run stopped that way is now made again
whole, both passes, with the sparse solver, and the summary says so.

Transistor cycles from lock with one threshold crossing
-------------------------------------------------------
The two-run form's transistor run at ff stayed inside its 7.37 ps bound with every divider period counted
right, but its ten cycles held one threshold crossing, because one limit cycle at ff takes about ten cycles
(loop bench, two-run form, ff). That run is judged as the specification asks of it, on the count and on the
sign of the correction: the mean fine code after a late call less that after an early call, +2.00 units at
ff, +1.12 at tt and +1.00 at ss. The settling run of the models keeps the full judgement with its crossings.

Divider model counted a runt after its release
----------------------------------------------
The divider model retimed its release on a rising oscillator edge, so its gate opened while the oscillator was
high and passed a runt that the counter took as its first edge. That first divider edge came 70 ps after an
oscillator edge and every later one 50 ps after, so a loop of models placed its reference from the first edge
and began 40 ps off where 20 ps was asked (loop bench with every block a model, tt). The model bench was not
affected, because it places its reference a whole reference period after the release. The release is now
retimed on a falling edge, the first count is a whole period, and the same run began 19.5 ps off.

Model against transistors from the presets
------------------------------------------
Against the whole loop's response from preset codes and a -20 ps start, the fitted model differed by 25.8% of
the step at tt and ss and 22.4% at ff, against the specification's 20% (``make loop``, then
``python3 -m benches.loop_agreement``). Running the model at the frequency the whole loop's first pass read, and
counting both trajectories from their own detector thresholds, did not close it: the transistor loop lagged the
model by about a cycle in its first three comparisons and stayed about 4 ps behind until cycle 25. Started in
lock and stepped by -20 ps after 11 comparisons, the two loops differ by 16.57% (tt), 16.67% (ss) and 14.63% (ff)
(loop bench, two-run form, 14 cycles after the step), so the lag belongs to the start from presets rather than
to the loop. The two-run form now ends with that step, and the bench prints the figure. The
14-cycle window ended before or inside the transistor loop's overshoots, which last until about 19 cycles after
the step at ss and ff while the model is back at its threshold. Followed for 20 cycles the two differ by 18.08%
(tt), 26.80% (ss) and 22.63% (ff). The bench now follows 20 cycles, and the row stays open at ss and ff.

Calibration unflagged on a stopped clock
----------------------------------------
A stopped tap (0% or 100% input) stops ``clk_out``, and the pulse generator's window and strobe are retimed to
``clk_out``, so the comparator never fired, ``dec`` kept a stale value and the two chopped searches ended at +127
and -127 with no flag (corrector bench, tt, ss and ff). The comparator now drives ``tick``, a static toggle that
flips on every comparator clock, and the calibration compares it edge to edge. A window with no flip and no
correction applied ends the calibration at once with both flags, and under a trial code it is read as the trial
having flipped the duty. Both stopped-tap cases now end after two reference cycles with both flags (corrector
bench, tt, ss and ff, signoff sim). The tap is AC-coupled, so the two stopped inputs leave the tuner in the same
state and raise the same two flags.

Corrector bench points spent on its pacer
-----------------------------------------
The source that holds the small step over each comparator decision had corners 2 ps apart. Each corner is a
breakpoint, after which ngspice restarts at a tenth of the gap, so the steps over the decisions stayed under
0.8 ps and took half of every calibration's points. Corners 5 ps apart give steps of about 2 ps there. Seed 1 at
40% gave the same codes and pulse width both ways (0.464% at tt, 0.397% at ff) with 25% fewer points. A 5 ps
largest step everywhere moved the ff result (0.397% to 0.171%), and no pacer at all moved a code at ff and ss.

Model divider kept its count through a reset
--------------------------------------------
The model divider gated the oscillator with the release, but ``d_fdiv`` has no reset, so the first period after
a release was N less the count held when the gate closed. At ff with the target on band 21 at fine 0 the first
comparisons after a band step were -1391 to -205 ps, the acquisition gear pinned fine at a rail, and the band
walk hunted between bands 20 and 21 (model bench, ff). The counters now run on in reset until the selected one
rises and are held there, so every release counts a whole N to the first div edge. The same divider gave a
clock-to-div delay of 50.5 ps whatever the fit asked (53 to 67 ps at the corners), because its output bridge
took the rest of a 70 ps budget that the gates had already used. A slow output ramp that carried the rest broke
the latency measurement at ss (the detector's bridge read the ramp's crossing at the next time point, so a
reversal went unanswered). The last gate now carries the rest, and the delay holds within 1 ps
(``tests/test_model.py``).

Tracking peaking at an integer needed code
------------------------------------------
Taken from the phase-domain loop with the logic's own filter and sigma-delta, at 1 ps rms of reference jitter and
1 ps rms of modulation, the tracking gear peaks by 3.26 dB at ss with the needed code at an integer, against
0.56 to 0.67 dB at fractions 0.01 to 0.5 and 0.37 dB from the linear loop (model bench, ss). At an integer code
the divider phase moves on a grid of one unit's edge shift (3.7 ps at ss), which 1 ps of jitter can't spread
and the first-difference dither can't move. Tracking gains from kp 0.02 to 0.1 units and kp/ki from 64 to 512
all left 2.8 dB or more there, and a dither of two units left 2.5 dB with 2.4 MHz of bandwidth (phase-domain
loop at the ss fine step). At 6.5 GHz the same loop with its own tracking gains peaks 0.72 dB at a 4 MHz
step and 0.32 dB at 3 MHz with the code at an integer, so the row stays open until the fine step at ss comes
under about 4 MHz.

Band search ending on a band that can't reach the target
--------------------------------------------------------
On the fitted ss ladder the search ended on band 49 for a target at 5.5 GHz that needed fine 66.1 there, and on
bands whose start lay within 8 units of an end in 4 of 24 runs, so the sequencer had to step a band after the
search (logic bench, search_ladder_ss). The last count walked only when its fine start fell outside the bank,
and ties kept the trial. The last count now walks when the fine start falls within 8 units of either end, the
margin the sequencer keeps, and ties are kept and dropped in turn. Every run then ends on a band that reaches
the target, and one of 24 steps a band afterwards (4 of 24 on the ff ladder, where one count of the last window
is 20 fine units).

Divider release out of the logic's reach
----------------------------------------
With the reference left regular, the first comparison is placed by releasing the divider from the bench. The
counter's first rising edge comes about 1.2 ns after its release, so the release had to move 1.23 ns ahead of the
logic's release edge (loop bench, two-run form, tt), past the quarter period first allowed. The bench release may
now lie within half a period of the logic's edge. The logic drops the decision taken on its release edge, so an
earlier release changes nothing it uses.

Ring phase following the reference shift
----------------------------------------
The second pass shifted the reference by -17.9 ps and the ring's edges before the release moved by -12 ps, so the
two passes parted (loop bench, two-run form, tt). A 150 ps shift moved them by 88 ps. The logic's registers take
their reset values only on the logic's first clock edge, and until then every code line sat at 0, so the ring ran
in band 0 for a time set by the reference. The bench now gives the logic one clock edge at 0.1 ns, inside the
reset, and releases rst_n at a fixed 0.25 ns. Runs of 3 ns with the reference shifted by -17.9 and +150 ps then
keep the ring's edges within 0.02 and 0.03 ps of the unshifted run (loop deck, tt).

Model against transistors from the transistor loop's state
----------------------------------------------------------
The transistor loop of the two-run form now starts in lock in frequency as well as phase, with its integrator
preset to the needed fine code and its fraction, and the fitted model starts from the transistor loop's own
filter state (code, integrator, accumulator, LFSR and last dither, printed by the co-simulated logic at every
clock edge) and phase error at the comparison before the -20 ps step. In the first run the two loops made the
same fine codes for 18 cycles after the step and still differed by 29.55% of the step (loop bench, two-run form,
ss). With the same codes the model's divider edge moved about 0.3 ps a cycle later than the transistors',
because the model's frequency had been set at the code that the transistor loop held on average over its ten
dithered cycles in lock, less the frequency error they showed, and that estimate missed by 0.07 units. At tt and
ff those ten cycles held no crossing of the detector's threshold, so the bench could not measure it and
stopped. The loop's detector turns 1.3 to 1.7 ps later than the offset of the detector's cell bench (1.61
against -0.04 ps at tt, 2.09 against 0.82 ps at ss), and the run starts at that offset.

The code at which the transistor ring runs at N times the reference is now fitted over every cycle of the run
except the step, from each cycle's change of phase error against the code held through it (30.20 at ss, with
0.14 ps rms left and 3.60 ps a unit against the fit's 3.70). The same ss run then gives 1.83%. Ten cycles now
run ahead of the ten judged in lock, so that the loop reaches its own threshold first. Run again that way, the
model differs by 7.99% at tt and 1.81% at ss (loop bench, two-run form, 22.6 and 22.4 minutes), and the ff run
stopped with a time step too small (next entry).

Loop stopped by a time step too small at ff, again
--------------------------------------------------
With KLU and a 3 ps largest step the two-run form's transistor run at ff stopped at 136.55 ns, about 16 ps after
a reference rise, and the sparse solver that the bench then fell back to stopped at 0.53 ns, just after the
first reference edge (loop bench, two-run form, ff). The bench now runs at a 2.9 ps largest step, which had run
through where the earlier ff stop was, and runs both passes again at 2.7 ps after such a stop.

Presets off by the fit's time step
----------------------------------
At a 2.9 ps largest step the two-run form's transistor loop settled 0.68 units (tt), 0.41 (ss) and 1.15 units
(ff) below the fine code that the fit gave, and at tt the loop took more than 20 cycles to pull the difference in,
so its ten judged cycles held no crossing and the bench stopped (loop bench, two-run form). The fit read the ring
at a 3.5 ps largest step, and the ring's frequency moves with the step: the same point read 3.1 MHz higher at
2.9 ps at tt (band 44, fine 27) and 2.0 MHz higher at ff (band 20, fine 46), which leaves the fit 0.09 and
0.24 units from the loop's own first pass. The fit now reads the ring at the loop bench's largest step.

Model's first call against the transistor detector's
----------------------------------------------------
In the same runs the model differed by 23.33% at ss and 10.97% at ff (loop bench, two-run form). At ss the
comparison before the step lay 0.1 ps from the transistor detector's threshold, which the run knows only to a
fraction of a picosecond, and the model called it the other way, so its codes parted from the transistors' by
twice kp from the first cycle. The model now takes the transistor detector's call from the trace, its start moved
across its own threshold in 0.25 ps steps until it makes it. Applied to the same ss run, the start moved by
0.25 ps and the figure is 15.22%, the rest coming from a later comparison 0.3 ps from the threshold.

Model's later calls near the threshold
--------------------------------------
Under ``signoff sim`` with the fit at the loop's time step and the model taking the first call, the presets
landed within 0.08 units of the settled code at tt, ss and ff and the model differed by 6.25% (tt), 3.13% (ss)
and 22.24% (ff) (loop bench, two-run form, 18.6 to 19.3 minutes a corner). At ff the two loops followed each
other within 0.2 ps until the recovery crossed the threshold, where the transistor loop's error lay 0.12 ps from
its threshold and the two detectors called that comparison differently. The model's start now also moves until
it makes the transistor detector's call at every comparison that the transistor loop made within 0.5 ps of its
threshold. Applied to the same ff run the start moved by 0.25 ps and the figure is 4.88%.

Run again under ``signoff sim`` with both calls matched, the model differs by 6.25% (tt), 3.13% (ss) and 4.89%
(ff) of the step, the transistor loop locks at every corner and the presets land within 0.08 units of the
settled code (loop bench, two-run form, 19.0 to 20.2 minutes a corner, three corners side by side).

Corrector searches too short for the fast corner
------------------------------------------------
At ff seed 1 with 60% input the two searches ended at 120 and 85 of 127 (corrector bench, ff), so an input-pair
offset of an estimated 23 codes at 0.0905% a code would clip one search at full scale, and the calibration
flagged only when both searches ended at the same limit, so a clipped search shifted the average unflagged. A
second range leg a side (B, worth 64 fine codes like leg A, on only with A) gives a scale of 192 codes a side,
and the calibration flags as soon as either search ends at its side's top. Each search now takes its sign and
eight trials, so a calibration ends 25 reference cycles after its start instead of 33. At ff the searches then
ended at 49 to 96 codes, half the difference of each pair gives an offset of 11.9 codes rms, and the largest
applied code plus three of those is 118, under the scale's 191 (corrector bench, ff, signoff sim). The legs
pull the coupling node well past the clock's swing at the top of the scale, so ``clk_out`` parks at a rail
there at every input (dcc_tuner reach runs, tt, ss, ff).

No running input beyond the tuner's reach
-----------------------------------------
The corrector and tuner benches made their input pulses duty·period - 15 ps wide behind two kit inverters, so
the tap's duty differed from the asked one and the shortest pulses overlapped or vanished. With the edges capped
at half the pulse and the duty read at the tap, the full scale of the correcting side carries ``clk_out`` past
50% at every tap duty that the tuner passes at code 0: 3.8 to 94.7% (tt), 9.2 to 92.8% (ss) and 3.4 to 97.7% (ff)
(dcc_tuner reach runs). A tap at 98.4% (tt) or 4.0% (ss) still runs, but the tuner's output is parked at code 0,
so the calibration sees no clock. No running clock therefore lies beyond the reach with a single flag to raise,
and the out-of-range cases of the corrector bench stay a stopped tap, now with the tuner parked so that
``clk_out`` has a defined level.

Clock gate residue after swapping
---------------------------------
Gating the complement stage of the phase select with ``cal_en`` turned its inverter into a NAND. With the 6-fin
pull-up and an 8-fin stack the swapped states left -0.64% of the period (dcc_detector bench, tt), and 6:6 left
+0.42%. Eight fins on each side leave +0.11% (tt), +0.04% (ss) and +0.33% (ff).

Corrector bench stopped on clk_out edges at ff
----------------------------------------------
With the clock path gated by ``cal_en`` and the clear started by the comparator's decision, ngspice stopped with a
time step too small at ff on a ``clk_out`` edge, once where the control lines changed (seed 1 at 40%, 77.06 ns)
and once during a clear (seed 3 at 40%, 87.97 ns), with a 4 ps largest step (corrector bench, signoff sim). Small
steps over each control change moved the first past its point, and the second also stopped with the phase
select's inverter restored, so the cause is the step and not one cell. A 3 ps largest step ran both cases
through at about the same run time a simulated ns, and the bench now uses it.

Calibration lost after a parked clock at ss
-------------------------------------------
With each search a plain binary search over its 192 codes, the first trial after the sign switched legs A and B
in together, which parks ``clk_out`` at ss. The calibration reads that window as flipped, as intended, but the
window after it decided wrongly, so at 40% input one search ended at -64 (seeds 1 and 4) and the pulse width
difference came out at -13.65% and -9.66% of the period, with another search of each pair ending at 0 or 3
(corrector bench, ss, signoff sim). At ff the same order met the rows (0.344 to 0.754%, no flag, searches at
-96 to 96). The ranges are now tried upward, leg A first and leg B only once A is kept, so a search at ss, which
needs under 30 codes, never switches leg B in. A window after a parked clock still decides wrongly.

Shared count record
-------------------
With the counter test split into one run a ratio, the three runs wrote their count record to one file of one run
folder at the same time, and one of them read a record with a row cut short (counter cell bench under pytest on
8 workers, tt). Each ratio now writes its own record, removed before its run.

Swap residue from a gate in one phase only
------------------------------------------
The complement phase reached the detector through the ``cal_en`` NAND and a pass gate and the true
phase through a pass gate alone, so the NAND's distortion of ``clk_out``'s slow edges was left after
swapping: +0.11% (tt), +0.04% (ss) and +0.33% (ff) of the period (dcc_detector cell bench, 50% clock,
both swap states). Paths of equal depth did worse. A second NAND of the same size making the true phase
from the first one's output left +0.61%, +0.54% and +0.84%, because a gate that reads ``clk_out`` ahead
of the split enters both swap states with opposite sign and its distortion is kept whole, where a gate
in one state only keeps half of it. A three-state complement gate with its enable next to the output
left -2.67%, -3.09% and -1.88% through its slow stacked edges. The residue rose from tt to ff in every
variant tried, by 0.08 to 0.33% over the NAND sizings, which bounds what sizing can reach at ff. The
true phase stays on its pass gate, the NAND is sized 9:8 with ``cal_en`` next to its output, and both
pass gates are cut to 2 fins, which leaves -0.062% (tt), +0.042% (ss) and +0.068% (ff).

Phase select rippling with cal_en low
-------------------------------------
With ``cal_en`` low the complement NAND's output (``clkb``) held high but rippled by 0.12 V with ``clk_out``,
through the 8-fin clock devices of both sides against a 1-fin pull-up (static case of the detector cells, tt).
The ``cal_en`` device now sits next to the output, so only the p side couples, and the pull-up has 4 fins:
``clkb`` ripples by 30.1 mV (tt), 29.2 mV (ss) and 32.1 mV (ff) and ``clks`` by 0.6 to 0.7 mV.

Window frozen open by a parked clk_out
--------------------------------------
The window register and the strobe are retimed to ``clk_out``. A clock that stopped inside an open window froze
the register open, the even (parked high) or odd (parked low) pulse stayed on and charged its capacitor to the
supply, and no strobe or clear followed. When the clock ran again the register went on with the same window, so
the next decision read the parked window's charge: at ss, with the clock stopped 0.5 ns after a refo edge for
one reference cycle, a 45% clock after a high park decided high and a 55% clock after a low park decided low
(dcc_detector cell bench ``--case parked``). A stop before the window opened left nothing behind. The register
is now also reset once refo has been low for 0.9 to 1.6 ns (a 150 kOhm and 12 fF delay, ff to ss), after the
strobe and the clear of a running window. The reset closes every stage and raises the strobe, so a frozen window
is strobed once with its parked level, then cleared, and the next window opens cleanly. Both cases now decide
right at tt, ss and ff, with one comparator clock in the parked window and one in the next.

Swap residue with clk_out from the output buffer
------------------------------------------------
The detector cell bench drives ``clk_out`` from a linear 12 ps ramp through 100 Ohm into 20 fF and its control
lines from ideal sources through 500 Ohm, and there the two swap states leave -0.068% (tt, reckoned from the
measured width of the driven clock), +0.042% (ss) and +0.068% (ff) of the period. The ``--case clock`` of the same
bench runs the corrector's netlist with its logic replaced by sources (50% tap, no mismatch, resistance code of
the corner, windows in swap 0, 1 and 0) and gives the pulse width difference of ``clk_out`` at which the two
states' ve - vo average out. The residue comes from the phase select's swap 1 path, and it depends on the edges of
``clk_out`` and on how the ``swap`` and ``cal_en`` lines are driven.

With ``clk_out`` from the tuner and the output buffer and every control line from an ideal source
(``--ideal-lines``), the null is -0.308% (tt), -0.345% (ss) and +0.003% (ff), so the buffer's edges move it by
-0.24% (tt), -0.39% (ss) and -0.07% (ff). With the control lines from the drawn 2-fin inverters that the corrector
bench puts behind the logic, the null is +0.058% (tt), +0.143% (ss) and +0.268% (ff), and this is the case's
default. At tt, driving ``swap`` alone from an ideal source gives -0.144% and driving ``cal_en`` alone from one
gives -0.104%, so the ``swap`` line's drive accounts for +0.20% and the ``cal_en`` line's for +0.16%. Both lines
reach gates of the swap 1 path (the pass gate from ``clkb`` and the complement NAND), where ``clk_out`` and
``clkb`` couple onto them. Nearly all of the change is in swap 1: at tt its ve - vo is 4.21 mV with ideal lines
and 8.62 mV with driven ones, while swap 0 stays within 1.2 mV. The corrector bench's own trace (tt, no mismatch,
50% input, ``--offset-mv=0``) reads 9.78 mV in swap 1 and 9.33 mV in swap 0 at code 0, close to the driven case.

Three other candidates were measured in the same case at tt and are small. When ``cal_en`` falls, ``clk_out``
moves by +0.01 to +0.02% (0.188% against 0.172% and 0.179% in the last windows). The coupling node is still
settling for several nanoseconds after the supply ramp (-0.033% between the two swap 0 windows), which a reading
taken just after the start mistakes for a load change of about -0.1%. With the codes alternating between -5 in
swap 0 and +5 in swap 1, as the interleaved searches do, each window reads ``clk_out`` 0.19 to 0.21% nearer the
previous code than its settled width. The two directions nearly cancel, and the null against the settled widths
moves by +0.05% with ideal lines and by +0.054% with driven ones (+0.070% against +0.124%).

The corrector bench with no mismatch ended at +0.211% at 50% input (tt, searches at -5 and +5, applied 0) and at
-0.020% at 40% (searches at -34 and -23, applied -29), which agrees with the driven-line null and the settling
within one code (0.29% of the period near code 0). The corrector follows the cells' null: with the complement
NAND's p device at 10 fins instead of 9, the null with ideal lines moved to -0.045% and the corrector's result at
50% to +0.466% (searches at -5 and +7, applied 1), both by +0.26%. The mismatch cases' mean of +0.37% at tt is not
explained by these figures.

The NAND at 9:8 could not null both kinds of line drive, since a sizing that nulls one leaves the other off by
0.27 to 0.49%. The swap 1 path's gates now sit on local lines. ``swap`` and ``cal_en`` each reach only a 1-fin
inverter in the pulse generator. Two 2-fin inverters make ``cal_en`` again, one for the complement NAND and one
for the clock gate and the selects, and each pass gate is driven by its own NAND and inverter of equal size. With
the NAND at 11:12 the null is -0.071% (tt), -0.100% (ss) and +0.110% (ff) with ideal lines and with the drawn
2-fin drivers alike, within 0.001% (dcc_detector bench ``--case clock``). The linear-ramp swap case moved to
+0.191% (tt), +0.456% (ss) and +0.124% (ff), because the NAND is now balanced for the output buffer's edges,
which are the ones the corrector sees.

Swap null spread over the corners
---------------------------------
With the local drivers in, every sizing change moved the null along one line: the NAND ratio, the enable
drivers, the pass gates, the select form and the hold device alike. Over these variants the tt-to-ff change of
the null was about 0.17 - 0.18 times the tt null, and the tt-to-ss change about -0.02 + 0.12 times it. The NAND
at 9:8 left +0.612, +0.664 and +0.673% (tt, ss, ff) and at 8:8 +0.271, +0.276 and +0.398%, so a null centred at
tt leaves about 0.11% at ss and ff. The 11:12 NAND reaches that bound at -0.071, -0.100 and +0.110%
(dcc_detector bench ``--case clock``, no mismatch). The drive of the clock gate's ``cal_en`` made no difference
at 2 or 4 fins. Going further needs the detector's edge response matched across the swap states, in the clock
gate or the odd gate.

Parallel NAND for the true phase
--------------------------------
A second NAND of the same size reading ``clk_out`` beside the first, with a 4-fin inverter, was tried for the
true phase so that both states would pass like edges to the detector. Both NANDs at 9:8 left +2.149% (tt),
+2.226% (ss) and +2.035% (ff), at 6:8 -0.229% (tt) and +0.134% (ff), and at 5:8 -1.491% (tt) (dcc_detector bench
``--case clock``). The two gates read ``clk_out`` ahead of the split with opposite skews, so their distortions
add, and the spread over corners was no better. The variant was dropped.

Scale top parking clk_out
-------------------------
With leg B worth 64 codes the scale ran to 191, and its top codes parked ``clk_out`` with a 50% tap from 152
(P side) and 160 (N side) at ss and at 191 (P side) at tt (dcc_tuner cell bench, every 8th code); ff did not
park. The scale now takes fine codes 0 to 7 with both legs and ends at 135, where no code parks with a 50% tap at
tt, ss or ff and the full scale moves the duty by 9.7% (ff, N side) to 30.5% (ss, P side). The largest code the
ff searches applied plus 3 sigma of their offset was 118. At 50 kOhm leg B also read 2 to 4 codes over 64 at
its boundary (the step from code 127 to 128 was 0.43% at tt and 1.0% at ss, against 0.13% and 0.25% beside it),
and leg A about 1, so leg B is now 51.5 kOhm.

No running tap beyond the reach
-------------------------------
The coupling node restores the duty by itself. At code 0 the tuner's output stays within 46.2 to 54.7% at ss,
40.3 to 59.8% at tt and 31.9 to 68.4% at ff for every running tap, and comes back toward 50% for the narrowest
pulses (a 12% tap gives 49.4% at ss), because a pulse shorter than the edges at the coupling node reaches it as
a small symmetric bump (dcc_tuner cell bench, sources 3 to 97%). A 40% or 60% tap needs 3% (ss) to 7% (ff) of
duty plus the detector's offset, and the scale's gain at ss is 2.3 times that at ff, so no full scale covers
both taps at ff and stops short of every running tap at ss. With the scale ending at 135 the reach runs found no
running tap beyond the reach at any corner, and the correcting side's top parks ``clk_out`` at 12 or 13 of the
running taps of each corner, among them the 40% and 60% taps at ss (dcc_tuner ``--reach``). At the extreme taps
the correcting side parks within 32 to 64 codes, and at ss from 96 codes with a 35% tap and from 128 codes with
a 40% or 60% tap. Two coupling changes were tried at ss. Three times the resistance at the coupling node (R1, R2
and every leg) left the code-0 duty as it was (52.9% against 53.2% at an 18% tap). A 1 kOhm series resistor
widened it to 40 to 62%, but the gain per code fell to 0.09% at ss and 0.04% at ff, where all 191 codes no
longer reach a 60% tap. Neither was kept.

Running out-of-range cases trimmed in range
-------------------------------------------
The corrector bench's running out-of-range cases were put at the running taps farthest from 50% at code 0
(18.6 and 81.6% at tt, 28.7 and 71.3% at ss, 13.8 and 86.2% at ff). Every one of them calibrated without a flag
and left ``clk_out`` at 50.03 to 50.69%, with applied codes of -14 and 36 (tt), -4 and 22 (ss) and -30 and 52 (ff)
(``make dcc-extremes``, seed 1), and again in a ``signoff sim`` at each corner after the detector repairs. The cause
is the one above: no running tap lies beyond the reach. The stopped taps, the only inputs beyond the range, raised
both flags and held ``clk_out`` at vdd at every corner, so ``flag_beyond_range`` is read from them, and the running
taps run in ``make dcc-extremes`` alone, where ``flag_running_clock`` stays 0.

Scale top short of the fast corner's offset
-------------------------------------------
With the phase select, pulse generator and detector repairs merged, the corrector bench at ff gave search pairs
whose half differences make an offset of 18.3 codes rms (11.9 before), and the largest applied code was 88
(signoff sim, ff, 4 seeds at 40% and 60%). The needed code plus 3 sigma is then 143, over the scale's 135,
although no search ended past 107 and no case raised a flag. A top of 143 would leave no margin to the codes
that park ``clk_out`` at ss with a 50% tap (from about 150), so the scale stays at 135 and the fast corner's
coverage is open. The offsets at tt and ss were 7.7 and 4.6 codes rms.
With the pulse generator's local drivers for ``swap`` and ``cal_en`` the same seeds gave an offset of 15.4 codes
rms at ff and a largest applied code of 87, so the needed code plus 3 sigma is 133, two codes under the top, and
8.1 (tt) and 7.8 (ss) codes rms elsewhere (corrector bench, signoff sim). Four seeds are a thin estimate of the
offset, so the fast corner's coverage stays open until the offset itself is cut.

Running taps beyond the reach counted as stopped
------------------------------------------------
The reach runs stepped the source in steps of 2 to 5% and counted a tap whose ``clk_out`` parks at code 0 as not
running, so they found no running tap beyond the reach. With steps of 0.02 to 0.2% near both ends the tap runs
while ``clk_out`` parks at code 0 for taps of 0.03 to 0.28% and 98.44 to 99.36% at tt and 1.13 to 5.97% and 94.89
to 99.04% at ss, and for no tap at ff (dcc_tuner ``--reach``, no mismatch). Such a tap is a runt that crosses
vdd/2 without reaching the far rail, so the coupling node's step is too small for the slicer. The reach runs now
count these taps as beyond the reach and take ``--side-codes``. Code 4 restarted ``clk_out`` at 3 of the 8 parked
taps tried, and codes 16 and above parked it at every one. The code-0 ranges recorded for every running tap (40.3
to 59.8% at tt, 46.2 to 54.7% at ss) do not hold near the ends: at tt a 97.90% tap gives 20.95% and a 0.50% tap
34.82%, and at ss a 94.52% tap gives 32.40%.

Running taps beyond the reach on the corrector
----------------------------------------------
With mismatch (seed 1) the band of running taps that park ``clk_out`` at code 0 moves to 1.44 to 3.27% and 96.91
to 98.73% (tt), 3.18 to 5.17% and 94.75 to 95.48% (ss) and 1.15% and 99.17 to 99.66% (ff). At every one of these
taps the calibration found no clock at its first read and raised both flags, with ``clk_out`` at vdd after the end
(corrector bench, seed 1). Before the end ``clk_out`` is parked low on both sides, so nothing the logic sees tells
the side, and both flags stay as the no-clock signature. ``flag_beyond_range`` now reads one such tap a side
together with the two stopped taps. Without mismatch the band is empty at ff, so the cases hang on seed 1's draw;
a cell change that moves the band turns a case into a stopped tap, which fails the bench, or into a calibrated
one, which reads 0, and never into a silent pass.

Taps at the edge of the reach trimmed off 50%
---------------------------------------------
Running taps just inside the reach calibrate without a flag but leave ``clk_out`` off 50%: 95.79% (tt) +3.98% of
the period, 97.39% +2.88%, 98.88% +3.50%, 99.02% +4.89% and 3.23% -2.70% (ff), against -0.22% at a 2.29% tap
(corrector bench, seed 1). Near the reach's end one code moves the duty by about 5% (dcc_tuner ``--reach
--side-codes``, tt, 96.29% tap: codes 0, 2, 4 and 6 give 41.64, 51.39, 61.72 and 73.70%, and code 8 parks), where
a 50% tap moves 0.17% a code. Not fixed. A fix needs a finer step near the reach's end in the tuner, or a flag
when a search ends within a few codes of where ``clk_out`` parks.

Icarus misread a known vector as unknown
----------------------------------------
The reset test of the quarter-unit logic reported unknown bits on outputs that were known, where ``$isunknown``
was given a concatenation ending in the 63-bit thermometer (Icarus 13, ``tests/rtl/tb_units.sv``). The vector now
goes through a small function that returns it before the check.

Filter bound check that never ran
---------------------------------
The upper-bound check of the sigma-delta's codes in the unit test started its running maximum at -1 and compared
it with an unsigned code, so the maximum stayed at -1 and the bound was never tested. The maximum is now an
``int`` and the bound is checked.

Register 14 too low at ff
-------------------------
With register 14 (fine units a count of the search's last window) at its reset value of 10, searches on the
logic bench's ff ladder ended on a band that can't reach the target, since the ladder needs 16.6 to 20.5 there.
Measuring the value in the logic would take two windows of 333 cycles for 25% at ff and put the slowest lock past
6.6 us, so the reset value was raised to 14, where the ss ladder's slowest lock is 4.04 us and the ff ladder's
3.63 us (logic bench, sweep of the register). The benches write the value fitted at each corner.

Make's setting check in two lines
---------------------------------
A bad corner, N or seed given to make printed the target's message and then make's own error line, because the
check ran as a recipe. The check now runs while make reads the Makefile and stops it in one line.

Loop progress past its last cycle
---------------------------------
A short traced deck printed "cycle 40 of 40" and beyond, because the logic traces its filter after the last
judged comparison. Progress lines are now printed for the run's own comparisons only.

Command-line errors prefixed twice
----------------------------------
The loop, model and agreement benches printed ``loop: error: ...`` inside their own failure line, because their
catch-all also caught the command-line error, which is a kind of corner error. The command-line error now passes
through unchanged.

Two-run plot window past the run's end
--------------------------------------
The two-run loop bench at ss ran its 41 comparisons and its model step (1.4% of the step apart) and then failed
on its plot, because the window followed after the step was recorded as comparisons 21 to 41 of a run whose last
is 40 (signoff sim, ss, 23 minutes). The window now ends on the last comparison, and the test's two-run record has
the real form's 41 comparisons.

Light half cell
---------------
At 0.45 fF the half cell weighed 0.47 to 0.49 units, because the bottom plate's wire load and the off switch
are a larger share of a smaller capacitor (the fit's oscillator run, vbp held, at each crossing). It is now
0.47 fF and weighs 0.497 to 0.507 units over the twelve crossings. The quarter cell at 0.27 fF weighed 0.246 to
0.259 units and was trimmed to 0.267 fF, which weighs 0.241 to 0.257 (dco bench).

Crossings placed on a straight line
-----------------------------------
Crossings interpolated on a straight line between time points 2.9 to 3.5 ps apart scattered single periods by up
to 20 fs at ff/0.735 V/125 C, beating with the time grid, against a quarter cell's 15 to 40 fs. Each crossing is
now placed on the cubic through four points, which leaves about 1 fs.

Drift under the sub-unit reads
------------------------------
Reading the quarter codes up and back down left bent drifts: the step into code 32 moves the bias and the period
settled by about 30 fs with a time constant near 2 ns (dco bench, ss/0.735 V/125 C), and the off coarse plates
settled from 312 to 239 mV over about 12 ns after the start (fit, ff/0.735 V/125 C). One unit read 135.7 fs
against 144.4 fs, with a scatter of 0.037 units. Code 32 is now read before, between and after the other codes,
its drift is taken out along a cubic spline through those reads, and the dco bench waits 40 periods before its
first read. The scatter fell to 0.0018 units.

Sub-unit reads in the wrong band
--------------------------------
The rough period estimate chose band 55 (6.66 GHz) over band 54 (6.45 GHz) for 6.5 GHz at ss/0.735 V/125 C. The
run between the ends now also reads the five bands around the estimate at code 32.

Time step collapse on a control corner
--------------------------------------
In the fit at tt a piecewise-linear control corner fell on a ring edge and ngspice stopped with a time step of
3.6e-24 s at the corrector input's inverter. Shifting the corner by 0.1 ps avoided it, and looser tolerances, gear
and gmin did not. The fit's changing control lines now step as tanh functions of time, which put no breakpoint
in the run.

Agreement fitted on the judged run
----------------------------------
The two-run loop bench scaled the model's oscillator to a code settled over 40 transistor periods, 20 of them
after the step, took the transistor detector's threshold over every comparison, and moved the model's start in
0.25 ps steps until it made the transistor's calls. Judged from the state before the step alone, the same records
gave 54, 46 and 33% (tt, ss, ff). The model's oscillator now comes from the band's measured fine ends, the
threshold from the 21 comparisons before the step, and no start is searched for. One call near the threshold
still decides a single trajectory (0.25 ps apart at ss gave 3.3 and 25.1%), so the figure is taken on the mean of
nine starts from -0.5 to +0.5 ps: 7.60, 9.03 and 11.05% on the same records (``python3 -m benches.loop --replay``).

Model detector off its offset
-----------------------------
The model detector turned up to 1.8 ps away from its offset (model detector sweep, tt), because an input bridge
sees a crossing only at the next time point, and the points around a bridge's 10 ps (refo) or 1 ps (div) ramp
fall where the rest of the circuit puts them. Ramps of 0.1 ps were refused by ngspice and clamped to 1 ps, and a
delayed digital copy with no analog load forced no time point. Each output event is now copied 1.01 ps later to a
bridge of its own, which puts a time point 0.01 ps past the middle of the 2 ps ramp, and the detector turns within
0.02 ps of offsets of 0 and +-2.5 ps.

Model start off the error asked
-------------------------------
The model's first comparison landed up to 0.3 ps from the error asked (model detector sweep, tt), because the
reference's PWL times were written to 6 significant digits (1 ps above 100 ns) and the buffer read its 1 ps input
ramp a time point late. The times now have 9 digits, every rising edge carries extra corners over its first
0.3 ps, and the start is placed again until it lands within 0.05 ps. Starts land within 0.005 ps (replays).

Detector threshold off the loop's plane
---------------------------------------
The detector bench drove the detector from kit inverters on ideal ramps, read div at its crossing with divb, took
each sample's power-up state as its previous call and read the call 300 ps after the reference edge. The loop's
detector turned at 1.50, 1.93 and 3.43 ps (loop bench, tt, ss, ff), against 1.76, 1.91 and 1.29 ps for the
worst of 20 samples on that bench, so ff missed 3 ps in the loop without any mismatch. The sampler also lost its
call near the threshold: once dib fell, the winning side had no path left to the tail, so a call within 0.35 ps of
the threshold took up to 1.86 ns to resolve, and div lagged divb by about 3 ps through the divider's extra
inverter. The detector now has an always-on 1-fin NMOS across its tail nodes and a 3-fin first stage (1 fin gave
-2.2 ps at tt with the hold path, 2 fins -0.55 ps), div and divb come from the divider's new output stage through
equal depths, and the bench drives the detector with the loop's reference buffer and divider output stage, reads
both edges at vdd/2 at the pins, runs both previous calls and reads the flop. The worst of 20 samples was 1.03,
1.39 and 0.93 ps (bbpd bench, tt, ss, ff), and 1.10, 1.55 and 0.88 ps in the whole CI run once refo also carried
the corrector's load.

No operating point for the detector bench
-----------------------------------------
The latches and the reference buffer's squarer, biased at its trip point, leave no operating point that ngspice
can solve. The supply ramps from zero over 50 ps, and the first comparison is on the reference's second rising
edge.

Reference buffer delay drifting over the first periods
------------------------------------------------------
The buffer's coupling capacitor charges over several periods, so refo's delay moved by 1.0, 0.35, 0.13 and
0.05 ps a period at tt. Every comparison's skew is now measured, the search steers from the measured skews, and
it keeps separate estimates for the +-20 ps comparisons and for the tests.

Calls scattered at the loop's time step
---------------------------------------
At 2.9 ps steps through the edges the detector bench's calls scattered and the threshold read about 0.43 ps low
(bbpd bench, tt), because these transistor models give ngspice no truncation error and it took whole 2.9 ps steps
through 7 ps edges, and a piecewise-linear reference moved its corners by whole 0.5 ps from one period to the
next. The reference and the divider's input are functions of time, and a breakpoint source keeps the steps at
2 ps from 25 ps before to 55 ps after each comparison. With 1 ps steps the thresholds agreed within 0.06 ps.

Paused runs taken for faults
----------------------------
ngspice reports every pause of a transient at a stop point as an interrupted simulation, which the run wrapper
took for a fault. The detector bench's own run drops exactly those lines and requires the deck's closing line.

Search closed on an unseen bracket end
--------------------------------------
The detector bench failed at ss on sample 11: its first test landed 2 ps below the bracket it aimed into, was
called early but could not move the bracket's low end, and the search then closed on that unmeasured end and
stopped, 0.92 ps wide by the measured calls (bbpd bench, ss, after refo took the corrector's load). A bracket end
now counts as seen only once a measured call has moved it, and a bracket that closes with an end unseen is
widened on that side.

Time step collapse on an unloaded node
--------------------------------------
The stand-in for the corrector's load on refo, a 1-fin inverter with nothing on its output, stopped the detector
benches and the fit with a time step of 3.6e-24 s at the reference input at tt and ff. Its output now carries the
wire load that the pulse generator's node has, and the runs finish.

Time step collapse at the reference input between the edges
------------------------------------------------------------
To shorten the detector bench its largest step was let grow to 10 ps away from the comparisons' edges. The run
then stopped with a time step of 1.25e-23 s at node ref during the supply's ramp at every corner, and once the
ramp was held at 2.9 ps steps by breakpoints, 65 to 95 ps after a rising reference edge in sample 20 at tt, ss
and ff, and in sample 18 when it ran right after sample 1 (bbpd bench, signoff sim, and the same deck cut to
those samples). Holding 2.9 ps steps for 300 ps after each rising edge did not stop it. The reference input is
50 Ohm against its wire load, with the buffer's 100 fF coupling capacitor beyond it, and trapezoidal steps much
longer than that node's time constant do not damp it. The bench keeps the loop's 2.9 ps largest step
throughout. The first search now starts about the detector's mean threshold of the whole CI run, and its first
test lands within 0.05 ps of its aim, which saves tests.

Counter starts without the output stage's state
-----------------------------------------------
Once the divider's output came through its own stage, the counter bench's all-state starts held every node but
that stage's. Its cross-coupled pair floated in the operating point, which failed as singular on 2 of 16 groups
and fell back to the other solver settings, and the N = 26 run took 414 s under the test suite's load. The start
now sets the stage's nodes from q3, and every group solves at the first try (193 s for the starts at N = 26,
counter cell bench, tt).

Kit netlist written by two threads under one scratch name
---------------------------------------------------------
The corrector bench builds its cases' decks in threads, and the first deck of a fresh build writes the kit cells'
netlist through a scratch file named by the process alone. Two threads could then write and rename the same
scratch file, and the second rename found it gone (FileNotFoundError in the test suite's job-count case, 4 of 16
runs of that case side by side at 8 workers, with one ngspice started where two were expected). The scratch name
now holds the thread as well; 40 runs side by side then all passed.

Parallel matched instances slowed the whole loop at ff
-------------------------------------------------------
To cut the corrector's offset, the comparator's input pair was drawn as eight 2-fin instances a side (12-fin
tail), its cross-coupled pairs as two 2-fin instances each, the detector's fingers as one-fin instances (16, 8, 4,
2 and 1) and its pulse switches as six 2-fin instances, each instance with its own threshold draw. The cells'
benches and the corrector met every row with them: comparator offset 15.4 to 5.0 mV rms at ff, detector 9.4 to
6.3 mV rms, and at ff over seeds 1 to 8 a per-state offset of 9.0 codes rms, the largest search end 114 and the
needed code plus 3 sigma 119.1 of 135 (``make dcc-seeds``), worst result 0.597%. A calibration took about 35%
longer, in line with the 80 added devices, but in the whole CI run the loop's first transistor pass at ff took
50 minutes against about 5 at tt and ss, with the corrector held off, and the run passed the CI budget. The cause
at ff is not found yet. The cells stay as they were; the likely way on is fingers of ideal resistors behind
small switches, which take the fingers' threshold draws out of the resistance with no added devices.

First divider edge a third of a period after its release
---------------------------------------------------------
The logic releases the divider on a rising reference edge and drops the first decision, so acquisition starts near
zero phase error only if the first div edge comes one divider period after the release. The counter's reset forced
its feedback high and rested in the pattern 1010101, from which div first rose on the fourth counter edge: 1.289 ns
after the release against the 4 ns period (divider cell bench, ff, N = 22). The model's divider counted a whole N
from its release, so no bench saw it. With the measured first edge in the model (a lead of 15 oscillator edges) the
model loop at ff hunted between bands 20 and 21 after the search and did not lock within 15.95 us from the fitted
registers, and locked in 5.64 us from reset with every register at its reset value (model bench, ff). Reset now
holds the fifth flop's output high through a 1-fin NMOS on its dynamic node, the feedback settles the others, and
the counter rests in the state just after div's rising edge, so div first rises on counter edge N/2 at every N; the
reset devices left the feedback gate. The first edge now comes 3.84 to 3.89 ns after the release (divider cell
bench, tt, ss and ff), and the model loop at ff locks in 3.14 us from the fitted registers and 3.06 us from reset
(model bench, ff).
