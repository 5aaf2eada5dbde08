# iwadcc

iwadcc is a bang-bang digital PLL with a built-in duty-cycle corrector for the ASAP7 predictive 0.7 V FinFET
kit. It multiplies a 250 MHz reference by N = 22, 24 or 26 to a 5.5, 6.0 or 6.5 GHz clock, corrects the clock's
duty cycle and drives the 20 fF sampling switch of a dual-edge track-and-hold. It is a pre-layout design:
every leaf is an xschem schematic with estimated wire loads, the levels above are hand-written SPICE, and the
logic is synthesisable SystemVerilog co-simulated in ngspice through d_cosim and Verilator.

```
 ref 250 MHz -> refbuf --+--------------------> bbpd (StrongARM, SR latch, retiming flop) --> early
 (50 ohm source)         | refo                   ^ div, divb                                  |
                         |                        |                                            v
                         |         counter /11/12/13 <-- div2 (TSPC) <--+              logic (refo clock)
                         |                                              |        sequencer, PI filter, sigma-delta,
                         +--> logic clock, corrector window             |        thermometer decoder, registers
                                                                        |
   bias --> vbp --> dco (3-stage ring, coarse 6-bit, fine 63 units) ----+  <-- coarse[5:0], fine[62:0]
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

| Row | Limit | Figure | Run |
|---|---|---|---|
| dco_low_end | at most 5.5 GHz | 4.953 GHz at the fastest crossing | dco bench, ff/0.735 V/-40 C, schematic |
| dco_high_end | at least 6.5 GHz | 7.771 GHz at the slowest crossing | dco bench, ss/0.665 V/125 C, schematic |
| dco_band_overlap | at least 25% | 30.6% least | dco bench, ff/0.735 V/-40 C, schematic |
| bbpd_offset | at most 3 ps | 1.76 ps (tt), 1.91 ps (ss), 1.29 ps (ff), worst of 20 seeds | bbpd bench, schematic |
| lock_typical | locked | not locked yet | loop bench, tt, schematic |
| power | at most 20 mW | not measured in lock; blocks add to about 3.6 mW | cell benches, tt, schematic |

The loop with every block as its behavioural model locks at tt and settles in 36 reference cycles (loop bench
with every block as its model). The whole transistor loop does not lock yet, and the model rows, the corrector
rows, the logic bench and the flow are not built. The datasheet (`doc/datasheet.rst`) gives every block's
figures, `doc/design_review.rst` the design review and `doc/failures.rst` the design failures.

Only `SIGNOFF PASS` from `signoff run signoff/iwadcc.toml` is signed off. Every row not yet met or built is
listed with its reason in `signoff/pending`, which CI prints.

## Use

Run the closed loop on transistors at one corner (tt, ss or ff; N of 22, 24 or 26):

    make loop CORNER=tt N=26

Build everything and run the tests and the whole sign-off:

    make check

`make test` runs the tests alone, `make dco CORNER=ss` runs the oscillator bench at the corner's four supply
and temperature crossings, and `make cells CORNER=tt` runs every cell bench.

## Tools

The project needs `signoff` (the sign-off command, installed on the machine), ngspice 45 with OSDI and
XSPICE, xschem, OpenVAF, Verilator, Icarus Verilog, Yosys, GNU make and Python 3.11 with numpy, scipy,
pytest, pytest-xdist and matplotlib. The kit is ASAP7 under `$PDK_ROOT/asap7`. `.ci/run` installs the
Python packages and checks that the tools are present.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf schematics, one cell a file, and the device and kit-cell symbols in `cells/sym/` |
| `spice/` | hand-written levels above the leaves: `dco`, `divider`, `corrector`, `iwadcc` |
| `rtl/` | the logic, one module a file, and its d_cosim wrapper |
| `model/` | the Verilog-A oscillator of the behavioural loop |
| `benches/` | sign-off benches (`dco`, `bbpd`, `loop`) and one cell bench a leaf in `benches/cells/` |
| `iwadcc/` | corner handling, the ngspice runner and the measurement code |
| `tests/` | pytest tests, logic testbenches in `tests/rtl/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review and design failures |
