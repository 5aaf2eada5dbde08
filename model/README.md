# Behavioural loop

The behavioural loop is the transistor loop with every analog block replaced by a model and the
logic co-simulated in d_cosim. Each block model is one SPICE file here, with the ports of its
transistor wrapper (`iwadcc.loopdeck.PORTS`), so a deck can include either. Every XSPICE delay is
set explicitly in picoseconds.

| File | Subcircuit | Model |
|---|---|---|
| `refbuf.sp` | `model_refbuf` | bridge at vdd/2 and an inverter, 15 ps |
| `bbpd.sp` | `model_bbpd` | flop sampling div on the rising refo edge, retimed on its falling edge; `offset` delays one input |
| `divider.sp` | `model_divider` | oscillator gated by the release, divided by 22, 24 or 26 by `nsel1 nsel0`; `delay` is the clock-to-div delay |
| `dco.sp` | `model_dco` | the Verilog-A oscillator `dco.va`, built by `make osdi` into `build/model/dco.osdi` |
| `corrector.sp` | `model_corrector` | no calibration and no output clock |

The corrector model gives no clock at `clk_out`, because a copy of the tap would force two short
time steps on every oscillator edge and the loop never reads it.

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

`make fit CORNER=tt` runs the block measurements at that corner and writes
`build/runs/fit/tt/fit.json`. The oscillator runs in the dco bench's windows over coarse codes
0, 24, 32, 36, 40, 44, 48, 52, 56, 60 and 63 at both fine ends, and then over the two bands around
the target. `make model CORNER=tt` runs the model bench from that fit. Under signoff the `model`
bench measures the blocks itself and writes no cache.

The bench then runs, each as its own ngspice process:

1. a phase step of -20 ps in the acquisition gear, for the loop latency D;
2. the lock run from preset codes with the band search, with 1 ps rms of seeded jitter on the
   reference, stopped on the lock flag and held 512 cycles more;
3. one transient of the transistor ring with 20 charge kicks of 2 fC on one ring node, for the
   impulse sensitivity, and `.noise` of one stage at 16 bias points of the cycle.

The target is placed midway between the middle codes of two adjacent bands, where the search's
count is least sure of the band. Lock time runs from the reference edge that takes the enabling
write, and the bias bypass is written just before it, so the bypass, the search, acquisition and
the gear ladder all lie inside it.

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

Bandwidth and peaking come from the linear loop with K_pd = sqrt(2/pi)/sigma and the measured
latency. The phase-domain loop in `iwadcc.linear` holds the bang-bang decision, the PI filter, the
first-order sigma-delta with its first-difference dither and the latency, and its bandwidth is
read by lock-in at a modulation of sigma. Note that its gain depends on the modulation's amplitude:
at 1 ps and a 6 MHz fine step it rises to about 1.8 well below the corner (5.0 dB at ss), while at
3 ps it stays near 1. The row is the linear figure.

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

Model bench under `signoff sim`, blocks fitted to the schematic leaves at each corner. The jitter
figures are estimates. The plots `doc/plots/model_lock_ss.png` and `doc/plots/model_jitter_ss.png`
come from the ss run (`python3 -m benches.model --plots` draws them from a finished run).

| Figure | tt | ss | ff |
|---|---|---|---|
| fine step near the target (MHz) | 4.27 | 5.99 | 2.12 |
| fit misfit near the target (MHz) | 1.9 | 2.8 | 0.3 |
| supply sensitivity, vbp held (MHz/mV) | 15.8 | 14.2 | 16.5 |
| detector offset, no mismatch (ps) | -0.04 | 0.82 | 0.27 |
| divider delay (ps) | 58.5 | 66.8 | 53.1 |
| latency D (cycles) | 1.009 | 1.009 | 1.009 |
| tracking kp, ki (registers) | 0x97, 0x9E | 0xD8, 0xDF | 0xF7, 0xFE |
| gears | 6 | 6 | 5 |
| bw_mhz (linear) | 8.28 | 8.42 | 8.03 |
| peaking_db (linear) | 0.37 | 0.37 | 0.38 |
| bandwidth, phase-domain loop (MHz) | 6.41 | 6.79 | 5.82 |
| peaking, phase-domain loop at 1 ps (dB) | 2.34 | 5.00 | 0.44 |
| lock_us | 3.26 | 2.85 | 2.89 |
| lol_events in 512 cycles | 0 | 0 | 0 |
| jitter_ps (estimate) | 1.15 | 1.53 | 0.86 |
| oscillator, reference, bang-bang, sigma-delta (ps) | 0.35, 0.30, 0.22, 1.03 | 0.37, 0.30, 0.23, 1.44 | 0.50, 0.29, 0.22, 0.60 |
| bench run time (s) | 256 | 309 | 252 |

The lock time comes from one seed of reference jitter, and the ladder's quiet count makes it vary
from run to run. The rows hold for N at each corner's own value only (26 at tt and ss, 22 at ff).
