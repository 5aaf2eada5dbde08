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

RESULTS_TABLE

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
