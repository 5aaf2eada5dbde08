# Behavioural loop

The behavioural loop is the transistor loop with every analog block replaced by a model and the
logic co-simulated in d_cosim. Each block model is one SPICE file here, with the ports of its
transistor wrapper (`iwadcc.loopdeck.PORTS`), so a deck can include either. Every XSPICE delay is
set explicitly in picoseconds.

| File | Subcircuit | Model |
|---|---|---|
| `refbuf.sp` | `model_refbuf` | bridge at vdd/2 and an inverter, 15 ps, 2 ps output ramp |
| `bbpd.sp` | `model_bbpd` | flop sampling div on the rising refo edge, retimed on its falling edge; `offset` delays one input |
| `divider.sp` | `model_divider` | oscillator gated by the release, divided by 22, 24 or 26 by `nsel1 nsel0`, its count restarted by every release; `delay` is the clock-to-div delay and `lead` the oscillator edges by which the first div edge after a release comes ahead of a whole divider period |
| `dco.sp` | `model_dco` | the Verilog-A oscillator `dco.va`, built by `make osdi` into `build/model/dco.osdi` |
| `corrector.sp` | `model_corrector` | no calibration and no output clock |

The corrector model gives no clock at `clk_out`, because a copy of the tap would force two short
time steps on every oscillator edge and the loop never reads it.

## Divider

XSPICE's `d_fdiv` has no reset. While the release is low the model's counters therefore run on
until the selected parking counter rises and are then held (parked). Each parking counter runs
`lead` edges behind its output counter, so the output counter is then parked N - `lead` edges
before its next rising edge. A release is retimed to a falling oscillator edge, and the first div
edge after it comes on the (N - `lead`)-th oscillator rising edge counted from there, as the
transistor divider's first edge comes from its reset state. div holds the parked counter's level
through the reset, and every later period is N. With `lead` 0 the first edge comes N periods after
the last oscillator edge before the release. The gates and half of the 2 ps output ramp carry
26 ps of the clock-to-div delay and the last gate the rest, so the fitted delay holds within 1 ps;
a slow output ramp would do the same, but the detector could not read it exactly (below).

The fit measures `lead` on the transistor divider at the corner's N, counting the oscillator's
rising edges as the model does, from the first falling edge after the release to the edge that
the first div edge follows (`iwadcc.fit.divider_figures`), and the model takes the same lead at
every N.

## Detector

The detector model turns exactly where its `offset` puts it, measured at the half-supply
crossings of refo and div as the loop bench measures the phase error. An `adc_bridge` sees a
crossing only at the first time point after it, and a `dac_bridge` places no time point on its
ramp, so with a 10 ps refo ramp and a 1 ps div ramp the detector turned 0.12, 4.29 and -2.31 ps
for offsets of 0, +2.5 and -2.5 ps, and at 0.82 ps its calls crossed over. The buffer and the
divider therefore copy each output event through a 1.01 ps buffer into a bridge of their own. An
event on a bridge's input is always a time point, so one lands 0.01 ps past the middle of the
2 ps output ramp, where the detector then reads the edge. The reference source likewise carries
PWL corners every 0.02 ps over the first 0.3 ps past the middle of each rising edge, so that the
buffer reads its input within 0.02 ps and the step and the start land as asked.

`modeldeck.detector_calls` runs the buffer, detector, divider and an oscillator at a fixed code
whose N periods last 0.04 ps longer than the reference, so the error rises by 0.04 ps a cycle
across the offset. The detector turns within 0.02 ps of an offset of 0, +2.5 or -2.5 ps at tt
(`tests/test_model.py`), about 2 s a sweep.

## Step from lock

The loop bench's two-run form compares the fitted model with the transistor loop over the 20
cycles after a -20 ps reference step. The model takes from the transistor run only what precedes
the step: the filter state (code, integrator, accumulator, LFSR and last dither) from the trace row
of the comparison before the step, and that comparison's error about the transistor detector's
threshold, read over the 21 comparisons before the step. Its oscillator is scaled to run at N
times the reference at the preset code, which the band's two measured fine ends place, and its
detector takes the fit's offset. The model runs from nine starts spread evenly from -0.5 to
+0.5 ps about the measured one, because that threshold is known only between the errors called
either way, and `agreement_pct` is taken on their mean. Each start's own figure is printed beside
it, with the threshold before the step and the fit's offset.

| Run | agreement_pct | each start | threshold, offset (ps) |
|---|---|---|---|
| CI record, tt, replayed | 7.60 | 5.20 to 10.20 | 1.50, -0.04 |
| CI record, ss, replayed | 9.03 | 8.45 to 15.31 | 2.00, 0.82 |
| CI record, ff, replayed | 11.05 | 8.54 to 13.54 | 3.40, 0.27 |
| loop bench, tt, `signoff sim` | 7.60 | 5.20 to 10.20 | 1.50, -0.04 |

The nine runs take about 40 s. `python3 -m benches.loop --replay FOLDER` judges the step of a
finished two-run record again at its own corner and N, without the transistors, and leaves its
runs and `replay_summary.json` in `build/runs/loop_replay/CORNER_nN`.

## Oscillator

The oscillator integrates its phase deviation from `fcenter` with `idt` and bounds its time step
so that each step ends 0.02 ps past the next half-cycle threshold. Its own edges therefore set the
time step, and a bridge behind it decides on the point just past the crossing. A step ending on
the threshold itself leaves the bridge undecided until the next point, half a period later.

The frequency follows the period law fitted near the target,

    1/f = p0 + p1*c + p2*c^2 + (q0 + q1*c)*fine

with `ksupply*(vdd - vnominal)` added to f. The period is close to linear in the bank's
capacitance, so this law holds over more bands than a polynomial in frequency. With `p0` left at
zero the older law `f = f0 + kc*c + kc2*c^2 + (kf + kfc*c)*fine` applies. `fine` is the count of
thermometer lines that are high, plus `w_half` and `w_quarter` for the lines `fine_half` and
`fine_quarter`, which carry the sigma-delta's two fraction bits.

| Parameter | Unit | Source |
|---|---|---|
| p0, p1, p2 | s | fine code 0 of the bands within six codes of the target |
| q0, q1 | s a unit | fine codes 0 and 63 of the same bands |
| ksupply | Hz/V | one band at fine 32, supply 20 mV above the corner's, vbp held |
| offset | s | detector threshold (t_div - t_refo at vdd/2 at the detector's pins) behind the loop's reference buffer and divider output stage, mean of both previous calls, no mismatch |
| delay | s | transistor divider, clock to div, at the corner's N |
| lead | edges | transistor divider, oscillator edges by which the first div edge after a release comes ahead of a whole divider period, at the corner's N |
| w_half, w_quarter | fine units | the weights of the half and quarter cells in the fit (0.5 and 0.25 where the fit gives none) |

## Fit and model runs

`make fit CORNER=tt N=24` runs the block measurements at that corner and N and writes
`build/runs/fit/tt/fit.json`, which records both. The old file is removed first, so a fit that
fails leaves nothing to read. The oscillator runs in the dco bench's windows over coarse codes
0, 24, 32, 36, 40, 44, 48, 52, 56, 60 and 63 at both fine ends, and then over the two bands around
the target. `make model CORNER=tt N=24` runs the model bench from that fit and refuses a fit made
at another corner or N. Under signoff the `model` bench measures the blocks itself and writes no
cache.

The bench then runs:

1. a phase step of -20 ps in the acquisition gear, for the loop latency D;
2. the lock run from preset codes with the band search, with 1 ps rms of seeded jitter on the
   reference, stopped on the lock flag and held 2000 cycles more;
3. beside the lock run, one transient of the transistor ring with 20 charge kicks of 2 fC on one
   ring node, for the impulse sensitivity, and `.noise` of one stage at 16 bias points of the
   cycle.

At most two ngspice processes run at once. The target is placed between the middle codes of two
adjacent bands, at the share of the way that locked slowest in the sweep below at the corner's
own N. Lock time runs from the reference edge that takes the enabling write, and the bias bypass
is written just before it, so the bypass, the search, acquisition and the gear ladder all lie
inside it. `lock_band` is the band held when lock is asserted, `search_band` the band the search
ended on and `band_steps` the band steps taken between them.

`make model-sweep CORNER=ss` fits the blocks at N = 22, 24 and 26 and runs the lock from presets
at each N with the target at shares 0, 0.25, 0.5 and 0.75 of the way between two band middles,
two processes at a time, and writes `build/runs/model_sweep/ss/model_sweep.json`. These runs
take a latency of 1.009 cycles, the figure measured at every corner, in place of the phase step.
`make model-sweep-reset` runs the same locks with only the control register written, so the
gains, register 14 and the presets keep their reset values, into `build/runs/model_sweep_reset`.

## Gains

Acquisition takes kp = 4 fine units and ki = 1. The ladder halves kp and quarters ki at each
step, until the gear before tracking holds at least twice the tracking kp. The ladder steps on
quiet decisions, not on a settled frequency, so whatever frequency error it hands on is removed by
the tracking ki alone. With ki a sixteenth of kp in acquisition, the model at ss handed on about
0.2 fine units and the phase wandered to -100 ps over 3 us before lock (lock_us 7.3). In the
phase-domain ladder started 4 to 10 units off, ki a quarter of kp locked within 224 cycles in
every draw at a 6 MHz step, against 2929 at a sixteenth. The tracking kp is the register value
whose linear closed-loop bandwidth lies nearest 8 MHz for the measured step, and ki is the
register nearest kp/128.

Bandwidth and peaking come from the phase-domain loop in `iwadcc.linear` at the tracking
registers and the measured latency. Its filter and sigma-delta are the logic's own, bit for bit
(`PiFilter`, held against `pi_filter` in Icarus by `tests/test_linear.py`): the Q6.15 integrator
with its clamps, the truncated register gains and the first-order sigma-delta to a quarter unit
with the first-difference dither of the 16-bit LFSR. A code applies its whole units and the
fit's `w_half` and `w_quarter` for its two fraction bits. The detector is a sign of the divider
phase less the reference phase and 1 ps rms of Gaussian jitter. The gain is read by lock-in at 16
frequencies from 0.3 to 40 MHz with a 1 ps rms sinusoid on the reference, over 20000 cycles.

The needed level is placed at fractions 0, 0.01, 0.02, 0.25, 0.5 and 0.995 of a sigma-delta
step, the step from the level of code 32 to that of code 32.25. Measured weights make the four
steps of a unit unequal, and the fractions are then taken in every step whose sizes, counted
from it round the unit, differ from an earlier step's. At the nominal weights the four steps give
the same trajectory one code apart, so the first step stands for all four. `bw_mhz` is printed
twice, as the lowest and the highest bandwidth over these places, and `peaking_db` is the
highest peaking. Each place's figures are printed beside them (`bw_step_0_fraction_0p995_mhz` is
0.995 of the first step), and so is the linear loop with K_pd = sqrt(2/pi)/sigma as the linear
estimate.

On a level the divider phase moves on a grid of one step's edge shift, because every code the
sigma-delta gives lies a whole number of steps from the needed one. Reference jitter well under
that grid can't spread the detector's threshold across it, and the dither can't move the grid,
because its first difference sums to nothing. The loop then answers a small modulation with whole
grid steps, and the gain below the corner rises over 1. With a whole-unit step the grid was 3.7 ps
at ss, and the loop peaked 3.28 dB there against 0.59 to 0.69 dB between levels. A quarter step
moves the edge 0.92 ps at ss and 1.02 ps at the hot ss crossing, which 1 ps of jitter spreads, and
the levels then peak 0.46 to 0.54 dB against at most 0.65 dB at every other place. The grid still
shows when the jitter is a quarter of the step's shift: with 0.25 ps and the gains tuned for it,
the loop peaks 3.7 dB on a level at the largest step of 6.3 MHz (`tests/test_linear.py`). At
14.2 MHz/mV and a 6 MHz step, supply drift moves the needed level through a quarter step every
0.11 mV, so every place is judged.

The tracking registers are in fine units, so the quarter step leaves kp and ki in hertz as they
were, and the registers chosen at each corner did not change. The finer step cuts the
sigma-delta's part of the detector's input jitter (0.38 ps rms at ss against 1.51 ps with a whole
unit), which raises the detector's gain, and the simulated bandwidth moved from 3.23 to 5.30 MHz
to 5.33 to 6.06 MHz over the three corners. Over steps of 2.1 to 6.6 MHz (phase-domain loop,
latency 1.009 cycles, 6.5 GHz) the 8 MHz target gives 5.34 to 6.05 MHz and at most 0.64 dB, a
target of 6 MHz 4.26 to 4.66 MHz and 0.71 dB, and one of 10 MHz 6.46 to 7.05 MHz and 0.59 dB. The
10 MHz target would trim the peaking by 0.05 dB but bring the bandwidth to 1.7 times under the
row's top, against 2.0 times at 8 MHz, so the 8 MHz target was kept.

The cells' weights set the smallest of the four steps, and a small step is where the loop
suffers, since the code then crosses it with little change of the oscillator. At the hot ss
crossing's 6.605 MHz step, both cells 30% light (steps 0.175, 0.175, 0.175 and 0.475) give 3.75 to
7.47 MHz and at most 0.78 dB, and both 30% heavy (steps 0.325, 0.325, 0.325 and 0.025) give 1.84
to 6.98 MHz and 1.76 dB, below the bandwidth row. Seventeen pairs of cell scales from 0.7 to 1.3,
alike and opposite, at a 6.6 MHz step gave at most 0.90 dB and at least 3.70 MHz wherever the
smallest step stayed at 0.14 units or more, 0.85 to 1.02 dB and 2.86 to 2.93 MHz where it was 0.1
units, and 1.68 to 1.80 dB and 1.78 to 1.82 MHz where it was 0.025 units. The cells should
therefore err light: w_half + w_quarter at most 0.86, and w_half - w_quarter and w_quarter at
least 0.14.

## Jitter estimate

The jitter figure is an estimate. Each source is taken to the output through its transfer
function and integrated from 1 to 100 MHz.

| Source | Spectrum | Transfer |
|---|---|---|
| oscillator | impulse sensitivity and stage noise current, white and flicker, three nodes alike | 1 - H |
| reference | 1 ps rms, white to the reference Nyquist rate | H |
| bang-bang | (1 - 2/pi) of a decision, referred to the detector input by K_pd | H |
| sigma-delta | a twelfth of a step each for quantization and dither, times the step's edge shift | 1 - H |

The sigma-delta's step is the largest of the four steps between the levels of successive codes at
the fit's weights, a quarter unit at the nominal weights (`sigma_delta_step_units`).

The bank switches, the bias and the detector and divider noise are left out. The bank switches
reach the ring through their capacitors only, and the bias filter sits near 200 kHz.

## Results

Model bench under `signoff sim` at tt, ss and ff, one corner at a time, blocks fitted to the
schematic leaves at each corner, the ring read at the loop bench's 2.9 ps largest step while it
drives the divide-by-2. The fits carry the nominal sub-unit weights (0.5 and 0.25), so the
sigma-delta's step is a quarter unit. The hot ss crossing is the same bench run as `python3 -m
benches.model --corner ss --vdd 0.665 --temp 125`, with N = 26. The jitter figures are estimates.
The plots `doc/plots/model_lock_ss.png` and `doc/plots/model_jitter_ss.png` come from an ss run of
the bench with a whole-unit sigma-delta step, before the fit read the ring that way (`python3 -m
benches.model --plots` draws them from a finished run). The datasheet gives the same bench from the whole CI
run, on fits that measure the two cells' weights (0.56 to 0.61 dB peaking at tt, ss and ff) and take the
detector offset from the detector bench in the loop's plane (0.44, 0.73 and 0.07 ps at tt, ss and ff).
The table's lock figures were run with the model divider's first edge a whole period after the
release and the tt target at share 0; those of the present divider are under Registers and lock.

| Figure | tt | ss | ff | ss/0.665 V/125 C |
|---|---|---|---|---|
| fine step near the target (MHz) | 4.28 | 6.01 | 2.11 | 6.61 |
| fit misfit near the target (MHz) | 1.93 | 2.88 | 0.31 | 8.66 |
| supply sensitivity, vbp held (MHz/mV) | 15.8 | 14.2 | 16.5 | 9.74 |
| detector offset, no mismatch, on the detector bench before the loop's plane (ps) | -0.04 | 0.82 | 0.27 | 0.27 |
| divider delay (ps) | 58.5 | 66.8 | 53.1 | 78.7 |
| latency D (cycles) | 1.009 | 1.009 | 1.009 | 1.009 |
| tracking kp, ki (registers) | 0x97, 0x9E | 0xC8, 0xCF | 0xF7, 0xFE | 0xB8, 0xBF |
| gears | 6 | 6 | 5 | 7 |
| bw_mhz, lowest and highest of six fractions | 5.91, 6.06 | 5.33, 5.54 | 5.82, 5.93 | 5.41, 5.50 |
| peaking_db, highest of six fractions | 0.63 | 0.63 | 0.63 | 0.65 |
| fraction of the highest peaking | 0.25 | 0.25 | 0.01 | 0.01 |
| bandwidth and peaking on a level, fraction 0 (MHz, dB) | 6.02, 0.49 | 5.43, 0.46 | 5.86, 0.53 | 5.43, 0.48 |
| linear estimate, bandwidth and peaking (MHz, dB) | 8.29, 0.37 | 7.60, 0.39 | 7.97, 0.38 | 7.68, 0.39 |
| target's share between two band middles | 0 | 0.5 | 0.25 | 0.5 |
| lock_us | 3.58 | 3.52 | 3.02 | 2.60 |
| search band, lock band, band steps | 43, 43, 0 | 53, 53, 0 | 20, 20, 0 | 59, 59, 0 |
| lol_events in 2000 cycles | 0 | 0 | 0 | 0 |
| jitter_ps (estimate) | 0.58 | 0.63 | 0.63 | 0.75 |
| oscillator, reference, bang-bang, sigma-delta (ps) | 0.36, 0.30, 0.22, 0.26 | 0.38, 0.29, 0.22, 0.36 | 0.50, 0.29, 0.22, 0.15 | 0.53, 0.29, 0.22, 0.40 |
| bench run time (s) | 293 | 315 | 275 | 317 |

The lock time comes from one seed of reference jitter, and the ladder's quiet count makes it vary
from run to run. The rows are judged at each corner's own N (26 at tt and ss, 22 at ff), and the
other N are covered by the sweep below. The lock and the 2000 held cycles took 159 to 186 s and
ran beside the 57 to 85 s of the jitter estimate. With a whole-unit step the sigma-delta gave
1.03 (tt), 1.44 (ss) and 0.60 ps (ff) of the estimate, and the totals were 1.15, 1.53 and 0.86 ps.

## Registers and lock

The bench writes registers 3 to 7 and 14 from the fit at its corner before the enabling write,
and its rows hold with them. The lock row's run and the run from reset (row lock_time_reset,
only register 0 written) share the target and the seed. Model bench under `signoff sim`, one
corner at a time, with the divider's measured lead of 1 edge at every corner:

| Figure | tt | ss | ff |
|---|---|---|---|
| register 3 (gears, start gear) | 0x60 | 0x60 | 0x50 |
| registers 4 and 5 (acquisition kp 4, ki 1) | 0x81, 0x83 | 0x81, 0x83 | 0x81, 0x83 |
| registers 6 and 7 (tracking kp, ki) | 0x97, 0x9E | 0xC8, 0xCF | 0xF7, 0xFE |
| register 14 (fine units a count, from the fitted step of the target's band) | 0x62 | 0x47 | 0xA5 |
| lock_us from presets, these registers | 3.47 | 3.52 | 3.14 |
| search band, lock band, band steps | 43, 43, 0 | 53, 53, 0 | 20, 20, 0 |
| reset_lock_us, every register but 0 at its reset value | 4.00 | 3.98 | 3.06 |
| search band, lock band, band steps from reset | 43, 43, 0 | 53, 53, 0 | 21, 20, 1 |
| bw_mhz, lowest and highest of the needed places | 5.75, 6.10 | 5.18, 5.56 | 5.62, 6.05 |
| peaking_db, highest | 0.61 | 0.64 | 0.60 |
| jitter_ps (estimate) | 0.58 | 0.63 | 0.64 |
| bench run time (s) | 490 | 512 | 417 |

The reset values of registers 6 and 7 (0x36 and 0x3D) give a tracking kp of 0.047 fine units,
which is ss's fitted value, two thirds of tt's (0.070) and 0.4 of ff's (0.117), so left at reset
they narrow the tracking bandwidth at tt and most at ff. The bandwidth and peaking above are
those of the fitted registers only.

## Lock time over the ladder

`make model-sweep` and `make model-sweep-reset` at each corner, two sweeps at a time with three
processes each, on fits that measure the sub-unit cells' weights and the divider's lead (1 edge
at every corner and N): lock_us with the target at each share of the way between the middle codes
of two adjacent bands, on a fit made at that N, one seed of 1 ps rms reference jitter. The first
table writes registers 3 to 7 and 14 from the fit, as the sign-off bench does; the second writes
only register 0, so every other register keeps its reset value. Of the 72 runs, 71 locked in the
band their search ended on and one (ff, N = 22, share 0.25, from reset) took one band step after
the search. A sweep took 502 to 557 s.

| Corner | N | share 0 | 0.25 | 0.5 | 0.75 | slowest |
|---|---|---|---|---|---|---|
| tt | 22 | 3.03 | 3.14 | 3.61 | 2.57 | 3.61 |
| tt | 24 | 3.04 | 2.95 | 2.47 | 2.53 | 3.04 |
| tt | 26 | 2.36 | 2.51 | 3.47 | 2.96 | 3.47 |
| ss | 22 | 2.97 | 3.00 | 2.57 | 2.37 | 3.00 |
| ss | 24 | 2.38 | 2.39 | 2.92 | 2.97 | 2.97 |
| ss | 26 | 2.57 | 2.38 | 3.52 | 2.92 | 3.52 |
| ff | 22 | 2.94 | 3.14 | 2.36 | 2.42 | 3.14 |
| ff | 24 | 2.40 | 2.46 | 2.38 | 2.99 | 2.99 |
| ff | 26 | 2.92 | 2.89 | 3.54 | 3.53 | 3.54 |

From reset, every register but register 0 at its reset value:

| Corner | N | share 0 | 0.25 | 0.5 | 0.75 | slowest |
|---|---|---|---|---|---|---|
| tt | 22 | 2.97 | 3.12 | 4.08 | 2.71 | 4.08 |
| tt | 24 | 3.07 | 3.15 | 3.92 | 3.10 | 3.92 |
| tt | 26 | 2.38 | 3.68 | 4.00 | 3.06 | 4.00 |
| ss | 22 | 3.10 | 3.03 | 4.00 | 2.53 | 4.00 |
| ss | 24 | 2.38 | 2.68 | 3.90 | 3.13 | 3.90 |
| ss | 26 | 2.48 | 2.52 | 3.98 | 3.22 | 3.98 |
| ff | 22 | 3.26 | 3.06 | 2.83 | 2.60 | 3.26 |
| ff | 24 | 2.73 | 3.12 | 2.72 | 3.54 | 3.54 |
| ff | 26 | 3.01 | 3.08 | 3.88 | 2.80 | 3.88 |

The sign-off bench takes the target at the slowest share of the first table at the corner's own N:
0.5 at tt and ss and 0.25 at ff. Its lock run holds 2000 cycles where the sweep holds 16, and
reaches lock at the same time as the sweep's run at that place.

The sweep also runs the phase-domain loop at the tracking gains of each N's fit, with the latency
of 1.009 cycles. Peaking is the highest and bandwidth the range over the six needed fractions.

| Corner | N | bw_mhz | peaking_db |
|---|---|---|---|
| tt | 22 | 5.38 to 5.79 | 0.61 |
| tt | 24 | 5.25 to 5.69 | 0.63 |
| tt | 26 | 5.75 to 6.10 | 0.60 |
| ss | 22 | 5.29 to 5.67 | 0.64 |
| ss | 24 | 5.26 to 5.71 | 0.59 |
| ss | 26 | 5.19 to 5.56 | 0.65 |
| ff | 22 | 5.62 to 6.06 | 0.60 |
| ff | 24 | 5.78 to 6.16 | 0.64 |
| ff | 26 | 5.86 to 6.23 | 0.63 |

With a whole-unit step the same sweep gave 3.23 to 5.29 MHz and up to 3.28 dB (ss, N = 26).
