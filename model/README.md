# Behavioural loop

The behavioural loop is the transistor loop with every analog block replaced by a model and the
logic co-simulated in d_cosim. Each block model is one SPICE file here, with the ports of its
transistor wrapper (`iwadcc.loopdeck.PORTS`), so a deck can include either. Every XSPICE delay is
set explicitly in picoseconds.

| File | Subcircuit | Model |
|---|---|---|
| `refbuf.sp` | `model_refbuf` | bridge at vdd/2 and an inverter, 15 ps |
| `bbpd.sp` | `model_bbpd` | flop sampling div on the rising refo edge, retimed on its falling edge; `offset` delays one input |
| `divider.sp` | `model_divider` | oscillator gated by the release, divided by 22, 24 or 26 by `nsel1 nsel0`, its count restarted by every release; `delay` is the clock-to-div delay |
| `dco.sp` | `model_dco` | the Verilog-A oscillator `dco.va`, built by `make osdi` into `build/model/dco.osdi` |
| `corrector.sp` | `model_corrector` | no calibration and no output clock |

The corrector model gives no clock at `clk_out`, because a copy of the tap would force two short
time steps on every oscillator edge and the loop never reads it.

## Divider

XSPICE's `d_fdiv` has no reset. While the release is low the model's counters therefore run on
until the selected one rises and are then held (parked). A release is retimed to a falling
oscillator edge, and the first div edge after it comes on the N-th oscillator rising edge, N
periods after the last edge before the release, as a divider started from reset. div stays low
until that edge. Every later period is N. The gates carry 25.5 ps of the clock-to-div delay and
the last gate the rest, so the fitted delay holds within 1 ps; a slow output ramp would do the
same, but the detector's bridge reads a ramp's crossing only at the next time point.

## Oscillator

The oscillator integrates its phase deviation from `fcenter` with `idt` and bounds its time step
so that each step ends 0.02 ps past the next half-cycle threshold. Its own edges therefore set the
time step, and a bridge behind it decides on the point just past the crossing. A step ending on
the threshold itself leaves the bridge undecided until the next point, half a period later.

The frequency follows the period law fitted near the target,

    1/f = p0 + p1*c + p2*c^2 + (q0 + q1*c)*fine

with `ksupply*(vdd - vnominal)` added to f. The period is close to linear in the bank's
capacitance, so this law holds over more bands than a polynomial in frequency. With `p0` left at
zero the older law `f = f0 + kc*c + kc2*c^2 + (kf + kfc*c)*fine` applies.

| Parameter | Unit | Source |
|---|---|---|
| p0, p1, p2 | s | fine code 0 of the bands within six codes of the target |
| q0, q1 | s a unit | fine codes 0 and 63 of the same bands |
| ksupply | Hz/V | one band at fine 32, supply 20 mV above the corner's, vbp held |
| offset | s | detector threshold (t_div - t_refo) by bisection, no mismatch |
| delay | s | transistor divider, clock to div, at the corner's N |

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
with its clamps, the truncated register gains and the first-order sigma-delta with the
first-difference dither of the 16-bit LFSR. The detector is a sign of the divider phase less the
reference phase and 1 ps rms of Gaussian jitter. The gain is read by lock-in at 16 frequencies
from 0.3 to 40 MHz with a 1 ps rms sinusoid on the reference, over 20000 cycles, at needed fine
codes of 32 plus 0, 0.01, 0.02, 0.25 and 0.5. `bw_mhz` is printed twice, as the lowest and the
highest bandwidth of the five, and `peaking_db` is the highest peaking. Each fraction's figures
are printed beside them, and so is the linear loop with K_pd = sqrt(2/pi)/sigma as the linear
estimate.

At an integer needed code every code the sigma-delta gives is a whole number of units from the
needed one, so the divider phase moves on a grid of one unit's edge shift (3.7 ps at ss). 1 ps of
reference jitter can't spread the detector's threshold across that grid, and the dither can't
move the grid, because its first difference sums to nothing. The loop then answers a small
modulation with whole grid steps, and the gain below the corner rises over 1. A hundredth of a
unit already moves the grid through a unit in 100 cycles, within the lowest modulation period.
Only a finer step can close it: with the dither widened to two units the integer case still
peaked by 2.5 dB at ss and the bandwidth fell to 2.4 MHz, while at 6.5 GHz a 4 MHz step with its
own tracking gains peaks 0.72 dB there and a 3 MHz step 0.32 dB. Supply drift moves the needed code
through an integer every 0.45 mV at a 6 MHz step, so the integer case is judged.

## Jitter estimate

The jitter figure is an estimate. Each source is taken to the output through its transfer
function and integrated from 1 to 100 MHz.

| Source | Spectrum | Transfer |
|---|---|---|
| oscillator | impulse sensitivity and stage noise current, white and flicker, three nodes alike | 1 - H |
| reference | 1 ps rms, white to the reference Nyquist rate | H |
| bang-bang | (1 - 2/pi) of a decision, referred to the detector input by K_pd | H |
| sigma-delta | a twelfth of a unit each for quantization and dither, times the unit's edge shift | 1 - H |

The bank switches, the bias and the detector and divider noise are left out. The bank switches
reach the ring through their capacitors only, and the bias filter sits near 200 kHz.

## Results

Model bench in the whole CI run (`signoff run`), blocks fitted to the schematic leaves at each
corner, the ring read at the loop bench's 2.9 ps largest step while it drives the divide-by-2. The
jitter figures are estimates. The plots `doc/plots/model_lock_ss.png` and
`doc/plots/model_jitter_ss.png` come from an ss run of the bench before the fit read the ring that way
(`python3 -m benches.model --plots` draws them from a finished run).

| Figure | tt | ss | ff |
|---|---|---|---|
| fine step near the target (MHz) | 4.28 | 6.00 | 2.11 |
| fit misfit near the target (MHz) | 1.95 | 2.55 | 0.07 |
| supply sensitivity, vbp held (MHz/mV) | 15.8 | 14.2 | 16.5 |
| detector offset, no mismatch (ps) | -0.04 | 0.82 | 0.27 |
| divider delay (ps) | 58.5 | 66.8 | 53.1 |
| latency D (cycles) | 1.009 | 1.009 | 1.009 |
| tracking kp, ki (registers) | 0x97, 0x9E | 0xC8, 0xCF | 0xF7, 0xFE |
| gears | 6 | 6 | 5 |
| bw_mhz, lowest and highest of five fractions | 4.19, 5.30 | 3.23, 5.28 | 5.05, 5.26 |
| peaking_db, highest of five fractions | 0.98 | 3.28 | 0.67 |
| fraction of the highest peaking | 0 | 0 | 0.5 |
| bandwidth and peaking at fractions 0.01 to 0.5 (MHz, dB) | 4.19 to 4.36, 0.56 to 0.68 | 3.23 to 3.35, 0.59 to 0.69 | 5.05 to 5.26, 0.40 to 0.67 |
| linear estimate, bandwidth and peaking (MHz, dB) | 8.29, 0.37 | 7.60, 0.39 | 8.00, 0.38 |
| target's share between two band middles | 0 | 0.5 | 0 |
| lock_us | 3.47 | 3.56 | 2.95 |
| search band, lock band, band steps | 43, 43, 0 | 53, 53, 0 | 20, 20, 0 |
| lol_events in 2000 cycles | 0 | 0 | 0 |
| jitter_ps (estimate) | 1.15 | 1.53 | 0.86 |
| oscillator, reference, bang-bang, sigma-delta (ps) | 0.36, 0.30, 0.22, 1.03 | 0.38, 0.28, 0.22, 1.44 | 0.50, 0.29, 0.22, 0.60 |
| bench run time in CI (s) | 352 | 413 | 363 |

The lock time comes from one seed of reference jitter, and the ladder's quiet count makes it vary
from run to run. The rows are judged at each corner's own N (26 at tt and ss, 22 at ff), and the
other N are covered by the sweep below. The lock and the 2000 held cycles took 201 to 226 s in CI
and ran beside the 113 to 139 s of the jitter estimate.

## Lock time over the ladder

`make model-sweep` at each corner, with the logic of this revision and the fit that reads the ring
at the loop's step while it drives the divide-by-2: lock_us from preset codes with the target at
each share of the way between the middle codes of two adjacent bands, on a fit made at that N, one
seed of 1 ps rms reference jitter. In 35 of the 36 runs the search ended on the band the loop locked
in; at ff with N = 22 and share 0.25 the search ended one band high and the loop stepped back once.
The sweeps took 496 s (tt), 522 s (ss) and 470 s (ff), three corners side by side.

| Corner | N | share 0 | 0.25 | 0.5 | 0.75 | slowest |
|---|---|---|---|---|---|---|
| tt | 22 | 2.94 | 3.20 | 3.59 | 2.42 | 3.59 |
| tt | 24 | 2.92 | 2.98 | 3.58 | 2.52 | 3.58 |
| tt | 26 | 3.47 | 2.51 | 2.54 | 2.94 | 3.47 |
| ss | 22 | 3.05 | 3.08 | 2.41 | 2.39 | 3.08 |
| ss | 24 | 2.36 | 2.38 | 2.40 | 3.00 | 3.00 |
| ss | 26 | 2.43 | 2.38 | 3.56 | 3.38 | 3.56 |
| ff | 22 | 2.95 | 2.55 | 2.54 | 2.42 | 2.95 |
| ff | 24 | 2.43 | 2.53 | 2.41 | 2.90 | 2.90 |
| ff | 26 | 3.17 | 2.92 | 3.72 | 3.44 | 3.72 |

The sign-off bench takes the target at the slowest share of this sweep at the corner's own N: 0 at
tt and ff, 0.5 at ss. Run under `signoff sim` at tt, the bench locked in 3.47 us there.

The sweep also runs the phase-domain loop at the tracking gains of each N's fit, with the latency
of 1.009 cycles. Peaking is the highest and bandwidth the range over the five needed fractions.

| Corner | N | bw_mhz | peaking_db |
|---|---|---|---|
| tt | 22 | 4.29 to 4.85 | 0.61 |
| tt | 24 | 4.00 to 4.83 | 0.70 |
| tt | 26 | 4.19 to 5.29 | 0.98 |
| ss | 22 | 3.55 to 5.17 | 2.16 |
| ss | 24 | 3.40 to 5.27 | 2.72 |
| ss | 26 | 3.23 to 5.28 | 3.28 |
| ff | 22 | 5.05 to 5.24 | 0.67 |
| ff | 24 | 5.06 to 5.24 | 0.68 |
| ff | 26 | 5.01 to 5.23 | 0.67 |

The sign-off bench places the target at the slowest share of its corner's own N: 0.25 at tt, 0.5
at ss and 0 at ff. At ff with N = 22 and the target midway between bands 20 and 21 the search
ended on band 21 and the loop locked there.

