# rtl: iwadcc logic

One module a file, clocked on the rising edge of `clk` (buffered reference,
250 MHz); `rst_n` asserts asynchronously and is released through a two-flop
synchroniser, so the logic leaves reset on the second rising edge after
`rst_n` rises (a register write earlier than that is lost).

| File | Module |
|---|---|
| `iwadcc_logic.sv` | top, named ports; registers the fine thermometer |
| `regs.sv` | register port; reset values listed in its header |
| `seq.sv` | sequencer: idle (presets, counter in reset), start, run in the held gear; bias bypass |
| `pi_filter.sv` | PI filter, Q6.14 integrator, first-order ΣΔ |
| `thermometer.sv` | 6-bit code to 63 lines |
| `cosim/iwadcc_cosim.sv` | d_cosim wrapper (simulation only, outside `rtl/*.sv`) |

Synthesis check: `yosys -p "read_slang rtl/*.sv; synth -top iwadcc_logic"`.
Library: `make cosim` (or `make -f rtl/rtl.mk cosim`) builds
`build/cosim/iwadcc_cosim.so`; model line
`.model dut d_cosim simulation="./build/cosim/iwadcc_cosim.so" delay=15p`
(run ngspice from the repository root). Example: `tests/rtl/cosim_smoke.cir`.

Timing: a decision sampled on a rising edge sets the fine code on that same
edge. The first decision after `div_rst_n` rises is ignored
(`START_SKIP` = 1, a parameter of `iwadcc_logic`). `bias_fast` is high for
25 cycles (100 ns) after reset, and the loop starts only after it. Register 13
holds the bypass length: a write restarts the bypass with the new length one
cycle later, and a write of 0 ends it, which a testbench that presets the bias
voltage uses.

## d_cosim bit map

ngspice's Verilator shim addresses port bits as `1 << i`, so no port may be
wider than 32 bits: the 95-bit output is split into `dout2` (`dout[94:64]`),
`dout1` (`dout[63:32]`) and `dout0` (`dout[31:0]`). The shim takes each
vector most significant bit first, so in the instance list the inputs as
`din[18]` ... `din[0]` and the outputs as `dout[94]` ... `dout[0]`. The make
target checks that port order.

| din | Signal | dout | Signal |
|---|---|---|---|
| 0 | clk | 62:0 | fine thermometer (line i high when code > i) |
| 1 | rst_n | 68:63 | coarse[5:0] |
| 2 | early | 69 | div_rst_n |
| 3 | div | 71:70 | nsel (0: /11, 1: /12, 2: /13) |
| 4 | dec | 72 | bias_en |
| 5 | both_high | 73 | bias_fast |
| 6 | reg_we | 74 | tuner_en |
| 10:7 | reg_addr | 80:75 | tn[5:0] |
| 18:11 | reg_wdata | 86:81 | tp[5:0] |
| | | 91:87 | r[4:0] |
| | | 92 | swap |
| | | 93 | cal_en |
| | | 94 | lock (0 for now) |

## Registers

Gains are {mantissa[7:4], shift[3:0]}, worth mantissa x 2^-shift fine-code units. Gear g of the ladder
takes the acquisition gains with kp halved and ki quartered g times; the last gear takes the tracking
registers. Unused bits and addresses read 0.

| Address | Bits | Contents | Reset |
|---|---|---|---|
| 0 | 0 | enable | 0 |
| 0 | 1 | corrector enable | 0 |
| 0 | 2 | recalibrate | 0 |
| 0 | 4:3 | N select (0: N = 22, 1: N = 24, 2: N = 26) | 2 |
| 0 | 5 | skip search, start from the presets | 0 |
| 1 | 5:0 | coarse preset | 32 |
| 2 | 5:0 | fine preset | 32 |
| 3 | 3:0 | start gear | 0 |
| 3 | 7:4 | number of gears | 6 |
| 4 | 7:0 | kp, acquisition | 0x31 (1.5) |
| 5 | 7:0 | ki, acquisition | 0x33 (0.375) |
| 6 | 7:0 | kp, tracking | 0x36 (0.047) |
| 7 | 7:0 | ki, tracking | 0x3D (kp/ki = 128) |
| 8 | 5:0 | status, read only: lock, loss of lock, search done, calibration done, duty too low, duty too high | |
| 9 to 12 | | coarse code, resistance code, tn and tp, read only | |
| 13 | 7:0 | bias start-up bypass in reference cycles; a write restarts the bypass | 25 |
