# iwadcc

iwadcc is a bang-bang digital PLL with a built-in duty-cycle corrector for the ASAP7 predictive 0.7 V FinFET
kit. It multiplies a 250 MHz reference by N = 22, 24 or 26 to a 5.5, 6.0 or 6.5 GHz clock, corrects the clock's
duty cycle and drives the 20 fF sampling switch of a dual-edge track-and-hold. It is a pre-layout design:
every leaf is an xschem schematic with estimated wire loads, the levels above are hand-written SPICE, and the
logic is synthesisable SystemVerilog co-simulated in ngspice through d_cosim and Verilator.

```
 ref 250 MHz -> refbuf --+--------------------> bbpd (StrongARM, hold path, SR latch, flop) --> early
 (50 ohm source)         | refo                   ^ div, divb                                  |
                         |                        | divout (splitter)                          v
                         |         counter /11/12/13 <-- div2 (TSPC) <--+              logic (refo clock)
                         |                                              |        sequencer, PI filter, sigma-delta,
                         +--> logic clock, corrector window             |        thermometer decoder, registers
                                                                        |
   bias --> vbp --> dco (3-stage ring, coarse 6-bit, fine 63 units ----+  <-- coarse[5:0], fine[62:0],
                         and a half and a quarter unit)                 |      fine_half, fine_quarter
                                                                        |
          dco tap --> dcc_tuner (C_ac, R1, R2, tn/tp legs, slicer) --> outbuf --> clk_out (20 fF)
                                ^ tn[5:0], tp[5:0]                                  |
                                |                    dcc_pulsegen (window, strobe) <-+
                                |                      | even, odd
                                |       dcc_detector (r[4:0] resistors, Ce, Co, swap, both_high latch)
                                |                      | ve, vo
                                +------ logic <-- dcc_comparator (StrongARM, SR latch) <-- strobe
```

## Results

Every figure is from the whole CI run (`signoff run signoff/iwadcc.toml` at tt, ss and ff) unless its row names another run.

| Row | Limit | Figure | Run |
|---|---|---|---|
| dco_low_end | at most 5.5 GHz | 4.956 GHz at the fastest crossing | dco bench, ff/0.735 V/-40 C, schematic |
| dco_high_end | at least 6.5 GHz | 7.820 GHz at the slowest crossing | dco bench, ss/0.665 V/125 C, schematic |
| dco_band_overlap | at least 25% | 30.84% least | dco bench, ff/0.665 V/-40 C, schematic |
| bbpd_offset | at most 3 ps | 1.10 ps (tt), 1.55 ps (ss), 0.88 ps (ff), worst of 20 seeds and both previous calls, read at vdd/2 at the detector's pins behind the loop's reference buffer and divider output stage | bbpd bench, schematic |
| lock_typical | locked | locked: the models settle in 19 cycles, the transistor loop started in lock holds it with a correction of +1.00 fine units | loop bench (two-run form), tt, N = 26, fitted model and schematic |
| lock_every_corner | locked | locked at tt, ss (models settled in 18 cycles) and ff (7 cycles), with the half and quarter cells; at each the first comparison after the divider's release, before the bench placed it, was within 16 ps of zero | loop bench (two-run form), fitted model and schematic |
| power | at most 20 mW | 3.655 mW in lock, corrector clock off (2.586 mW at ss, 5.185 mW at ff) | loop bench (two-run form), tt, schematic |
| tracking_bandwidth | 2 to 12 MHz | 5.75 to 6.10 (tt), 5.18 to 5.56 (ss), 5.62 to 6.05 (ff) MHz over six fractions of every distinct sigma-delta step, with registers 3 to 7 and 14 written from the fit (reset values narrow it at ff) | model bench under `signoff sim`, phase-domain loop with the logic's filter and the measured sub-unit weights |
| tracking_peaking | at most 2 dB | 0.61 (tt), 0.64 (ss), 0.60 (ff) dB, highest over the same places, registers from the fit; 0.60 dB at ss/0.665 V/125 C | model bench under `signoff sim` (the hot crossing with `python3 -m benches.model`, model divider with no lead) |
| lock_time | at most 5 us | 3.47 us (tt), 3.52 us (ss), 3.14 us (ff), each at the slowest place of `make model-sweep` at the corner's own N, registers 3 to 7 and 14 written from the fit; 3.61 us slowest over N = 22, 24, 26 and four places (tt, N = 22, `make model-sweep`) | model bench under `signoff sim` |
| lock_time_reset (the project's own row) | at most 5 us | 4.00 us (tt), 3.98 us (ss), 3.06 us (ff) from reset with every register but register 0 at its reset value, same targets; 4.08 us slowest over N = 22, 24, 26 and four places (tt, N = 22, `make model-sweep-reset`) | model bench under `signoff sim` |
| lock_held | no loss of lock | 0 events in 2000 cycles, registers from the fit | model bench under `signoff sim`, tt, ss, ff |
| jitter | at most 4 ps rms | 0.58 (tt), 0.63 (ss), 0.64 (ff) ps rms, estimate, registers from the fit | model bench under `signoff sim` |
| dcc_pulse_width | at most 2% of the period | 0.004 to 0.364% (tt), 0.026 to 0.293% (ss), 0.024 to 0.478% (ff), 4 seeds at 40% and 60%; signed means +0.031, +0.018 and +0.344% | corrector bench, schematic |
| dcc_no_false_flag | no flag in range | none at tt, ss or ff | corrector bench, schematic |
| dcc_flags_out_of_range | both ends flagged | flagged at both ends at tt, ss and ff: the stopped taps (0% and 100%) raise both flags and hold clk_out at a rail, and a running tap just beyond the tuner's reach on each side (2.44 and 97.72% tt, 3.18 and 94.75% ss, 1.15 and 99.51% ff, seed 1) raises both flags too, since clk_out parks there at code 0; taps just inside the reach calibrate unflagged up to 4.9% of the period off (pending `dcc_reach_edge`) | corrector bench, schematic |
| model_agreement | at most 20% | 7.76% (tt), 11.07% (ss), 11.93% (ff) over 20 cycles after a -20 ps step from lock, the mean of nine model starts from the transistor loop's state before the step (each start 5.2 to 10.3%, 9.7 to 16.3% and 9.4 to 14.4%) | loop bench (two-run form), fitted model against schematic |
| logic_bench, logic_cases, logic_reset | 0 failures, 8 cases, 0 unknown | 0, 37, 0 | logic bench |
| flow rows | | not built | |

The model rows hold with registers 3 to 7 and 14 written from the fit at the corner, as the model bench writes them
before the enabling write; the values are in the model's notes (`model/README.md`, Registers and lock), and the
logic does not set them itself. Left at their reset values the tracking registers give a tracking kp of 0.047
fine units, 0.4 of the 0.117 fitted at ff, so the tracking bandwidth at ff is narrower than the row's figure.

Sign-off runs the specification's two-run form of the loop bench, since the whole transistor loop takes 38 to
46 minutes a corner (`make loop`, before the start in lock was reworked): the fitted models settle from the
presets, ten judged cycles of the whole transistor loop started in lock show the right count and a correction of
the right sign, and a -20 ps step from there is followed by the transistors and by the fitted model started from
the transistor loop's own filter state. The datasheet (`doc/datasheet.rst`) gives every block's figures,
`doc/design_review.rst` the design review and `doc/failures.rst` the design failures.

Only `SIGNOFF PASS` from `signoff run signoff/iwadcc.toml` is signed off. Every row not yet met or built is
listed with its reason in `signoff/pending`, which CI prints.

## Use

Run the closed loop on transistors at one corner (tt, ss or ff; N of 22, 24 or 26):

    make loop CORNER=tt N=26

The sign-off form of the same bench (fitted settling, then ten transistor cycles started in lock) is
`python3 -m benches.loop --form two-run --corner tt`.

Run the corrector's calibration on transistors with mismatch, fed 40% and 60% duty, fit the behavioural loop
and run it, or run the logic's own bench:

    make dcc CORNER=ff SEED=7
    make dcc-seeds CORNER=ff
    make fit CORNER=tt N=26
    make model CORNER=tt N=26
    make logic

`make dcc-seeds` runs seeds 1 to 8 (the sign-off runs 1 to 4) and prints, beside each result, the largest search
end, each swap state's offset in codes (rms), the largest applied code plus three of it, their margins to the
scale's top, and the signed mean and count of positive results.

Build everything and run the tests and the whole sign-off:

    make check

These commands need no set-up of their own on a machine that has the tools below, even with an empty HOME.
The first of them to run installs the Python packages of `requirements.txt` with `python3 -m pip` and
leaves `build/packages.stamp`, which is made again when `requirements.txt` changes (`make packages` does
only this step). Each target then builds what it needs: the netlists, the co-simulation libraries and the
oscillator model.

`make test` runs the tests alone (`TESTS=tests/test_spice.py` picks one file), `make dco CORNER=ss` runs the
oscillator bench at the corner's four supply and temperature crossings, and `make cells CORNER=tt` runs every
cell bench. An unknown corner, N or seed stops the target, or a bench started with `python3 -m`, with one line
naming the choices.

`make loop` names its run folder and log at start and prints a line every five cycles of the transistor run,
with the cycle, the simulated time, the logic's integrator and code and its last call. It ends with N, the output
frequency, the codes, the verdict, the settling cycles, the power and the paths of the summary, plot and log. The
whole loop keeps its records in `build/runs/loop/CORNER_nN` and the two-run form in
`build/runs/loop_two_run/CORNER_nN`, so neither removes the other's. The plot marks the detector threshold, the
lock bound and the cycles judged for lock, and in the two-run form the cycles followed after the step.

`python3 -m benches.loop --replay FOLDER` judges a finished two-run record again, its step agreement from the
state before the step, without its transistor run, and writes to `build/runs/loop_replay/CORNER_nN`.

`make fit CORNER=tt N=24` keeps its fit in `build/runs/fit/tt/n24/fit.json`. `make model` and the loop bench's
model runs read the fit of their own corner and N and refuse any other.

`JOBS` sets how many processes a target runs at once, one by default. `make test JOBS=4` runs pytest on four
workers, and every bench a test starts runs one ngspice process. Every bench target passes the count to its bench
as `IWADCC_JOBS`, the default of the bench's `--jobs`: the corrector bench runs its calibrations that many at a
time, the model bench its lock and jitter runs (at most two) and its sweep, and the counter bench its start decks.
vlnggen builds its libraries with that many compile jobs. Under signoff a bench runs one process unless its
command passes `--jobs`.

A failed bench or target prints one line, `NAME failed: REASON`, on stderr and exits non-zero. A bad corner, N,
seed or job count stops make before it builds anything. A bench checks the netlists, co-simulation libraries and
oscillator model it reads before any run, and names the first one missing or stale with `run make build`.

Every run writes its deck and log to its folder under `build/runs/`. ngspice's output reaches the log while
the simulation runs, so a long run can be followed with `tail -f`. Benches print their figures on stdout and
any progress lines, each with its time, on stderr.

## Tools

The project needs `signoff` (the sign-off command), ngspice 45 with OSDI and XSPICE, xschem, OpenVAF,
Verilator, Icarus Verilog, Yosys, GNU make and Python 3.11 with pip, all installed with the machine image.
The kit is ASAP7 under `$PDK_ROOT/asap7`. The Python packages (numpy, scipy, matplotlib, pytest and
pytest-xdist) are listed in `requirements.txt` and installed by make as described above. `.ci/run` installs
the system packages it uses, checks that the tools are present and runs `make check` with `JOBS` set to the
machine's core count.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf schematics, one cell a file, and the device and kit-cell symbols in `cells/sym/` |
| `spice/` | hand-written levels above the leaves: `dco`, `divider`, `corrector`, `iwadcc` |
| `rtl/` | the logic, one module a file, and its d_cosim wrapper |
| `model/` | the behavioural loop: Verilog-A oscillator and one XSPICE block a file |
| `benches/` | sign-off benches (`loop`, `dco`, `bbpd`, `model`, `dcc`, `logic`) and one cell bench a leaf in `benches/cells/` |
| `iwadcc/` | corner handling, the ngspice runner and the measurement code |
| `tests/` | pytest tests, logic testbenches in `tests/rtl/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review and design failures |
