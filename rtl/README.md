# rtl: iwadcc logic

The logic is one synthesisable design clocked on the rising edge of `clk`, the buffered
250 MHz reference. It starts the bias, searches the coarse band by counting divider edges,
closes the loop through the PI filter and its ΣΔ, steps a gear ladder down to tracking,
watches for loss of lock and runs the corrector's calibration once lock is reached.
`rst_n` asserts asynchronously and is released through a two-flop synchroniser, so the logic
leaves reset on the second rising edge after `rst_n` rises (a register write earlier than
that is lost).

| File | Module |
|---|---|
| `iwadcc_logic.sv` | top, named ports; registers the fine thermometer and the half and quarter lines |
| `regs.sv` | register port |
| `seq.sv` | sequencer: bias bypass, start, search, divider alignment, gear ladder, band walk, loss of lock, calibration start |
| `band_search.sv` | binary search of the coarse code by divider count |
| `div_count.sv` | Gray count of `div` edges, read on the falling reference edge |
| `lock_detect.sv` | run-length quiet test that steps the ladder and asserts lock |
| `lol_detect.sv` | loss of lock from the count and from the fine code held at an end |
| `slip_count.sv` | divider count against the reference count in acquisition |
| `pi_filter.sv` | PI filter, Q6.15 integrator, dithered first-order ΣΔ to a quarter unit |
| `thermometer.sv` | whole units of the code to 63 lines |
| `dcc_cal.sv` | corrector calibration (its own description is in the file) |
| `cosim/iwadcc_cosim.sv` | d_cosim wrapper (simulation only, outside `rtl/*.sv`) |

Synthesis check: `yosys -p "read_slang rtl/*.sv; synth -top iwadcc_logic"`.
Library: `make cosim` (or `make -f rtl/rtl.mk cosim`) builds
`build/cosim/iwadcc_cosim.so`; model line
`.model dut d_cosim simulation="./build/cosim/iwadcc_cosim.so" delay=15p`
(run ngspice from the repository root). Example: `tests/rtl/cosim_smoke.cir`.
`make logic` runs the logic bench.

## Sequence

After reset `bias_fast` is high for the bypass length of register 13 (25 cycles, 100 ns).
Nothing starts before the bypass ends and the enable bit is set. While disabled, the coarse
and fine codes follow their presets and the divider is held in reset.

1. Band search (skipped when bit 5 of register 0 is set). Fine is held at 32 and the coarse
   code is found bit by bit, from bit 5 down. Each trial code settles for 8 cycles and is then
   counted over a window of 32 reference cycles (bits 5 to 2) or 128 cycles (bits 1 and 0).
   The settling covers the two registers between the search and the oscillator, the loop's own
   latency and the count's synchroniser. A count above the window length means the trial is
   too fast and its bit is dropped, and a count below it keeps the bit. A count equal to it
   only places the trial within a count of the target, so such ties are kept and dropped in
   turn. A trial code above the search ceiling (register 15) is
   never applied and counts as too fast. The search keeps the code of its last window. That
   window's count error e (counts, positive when fast) gives the starting fine code
   32 - e x u, where u is register 14, the fine units a count of a 128-cycle window (a
   32-cycle count is weighted 4 times, see Fine units a count below). A 32-cycle count can
   misjudge a band, so when that fine code falls within 8 units of either end of the bank the
   search steps one band that way and counts again over 128 cycles, at most twice. The result
   is then clamped to 0 to 63. The binary steps take 439 cycles (1.76 us) and each extra band
   137 cycles.
2. Divider alignment. After the search and after every band step the divider is held in reset
   for 4 cycles and released on a rising reference edge. In reset the divider's counter rests
   in the state just after div's rising edge, so its first div edge comes about one divider
   period (N oscillator periods, less up to two by the divide-by-2's phase) after the release,
   and acquisition starts near zero phase error: on transistors the first edge came 3.88, 3.89
   and 3.84 ns after the release against the 4 ns reference period (divider cell bench at tt,
   ss and ff, N = 26, 26 and 22). The first decision after any release of the divider is
   dropped (`START_SKIP` = 1). A relock and a write of N release the divider in the same way,
   and with the search skipped the loop starts from the presets so.
3. Acquisition and gear ladder. The loop runs in the start gear. A cycle is quiet while the
   current run of equal decisions is at most `RUN_LIMIT` = 9 long (2D+3 for a loop latency D of
   3 cycles). After 16 quiet cycles with at least 4 changes of decision among them the ladder
   steps down one gear. A slew through the threshold gives two runs of up to 9 with one change
   between them, and a step there would leave the overshoot to a quarter of the integral gain
   (seen on the transistor loop at tt, where the error then stayed near +12 ps for 40 cycles). Runs continue across a gear
   step, so a long run cut by the step still clears the count.
4. Band walk. Below the tracking gear, an integrator held at fine 0 or 63 for 16 cycles steps
   the coarse code one band that way. So does a drift of two divider counts from the reference
   count (summed over 64-cycle windows from the start of acquisition) while the integrator is
   in the outer third of the bank on the side the drift points to (below 16 when fast, above
   47 when slow), because a loop beating against a target outside its band does not always
   hold the fine code at an end. Once a search, a ladder step with the integrator within
   8 units of an end (below 8 or above 55) is replaced by a band step towards that end. After a
   band step fine starts at 16 (band up) or 47 (band down), the divider is realigned and the
   ladder restarts at the start gear. The coarse code never passes 0 or the ceiling.
5. Lock. In the tracking gear, 32 quiet cycles assert `lock`.
6. Calibration. With the corrector enabled, lock starts `dcc_cal` once. A write of register 0
   with bit 2 set starts it again while locked. Loss of lock aborts it and clears its codes,
   and the next lock starts it afresh. `dcc_cal`'s range choice leaves the logic as
   `tuner_range` and sets the tuner's wide range legs (rp, rn).
7. Loss of lock. In the tracking gear, after a blank of 64 cycles, loss of lock is called when
   the integrator sits at fine 0 or 63 for 16 cycles, or when the divider count has drifted by
   two or more from the reference count since tracking began. The count is read on the falling
   reference edge, because in lock the divider edge sits on the rising edge. The difference is
   checked every 256 cycles and summed, because a slow beat slips less than one count a window.
   Runs of equal decisions never raise it. Loss of lock clears `lock`, resets the divider and
   starts the band search again, also when the first start skipped it, because the presets
   that lost lock may no longer reach the target.

A write of a new N select also resets the divider on the edge that changes `nsel` and
returns to the start.

## Loop timing and gains

These are the figures a model of the loop needs from the logic.

| Item | Value |
|---|---|
| decision to code | `early` sampled on a rising edge sets the fine and coarse codes on that same edge (registered outputs) |
| fine code | Q6.15 integrator plus kp, clamped to 0 to 63.99997, quantized by a first-order ΣΔ to a quarter unit (Q6.2, 0 to 63.75) |
| fine lines | whole units on the 63-line thermometer, the code's bits 1 and 0 on `fine_half` and `fine_quarter` |
| ΣΔ dither | 8 bits of a 16-bit LFSR (eight steps a cycle) added as r(n) - r(n-1), at most one quarter-unit step |
| gains | mantissa x 2^-shift, shift 0 to 15, every register value held exactly |
| gear g below the last | acquisition kp halved and ki quartered g times |
| last gear | tracking registers |
| gear never used | one whose kp or ki shift would pass 15; the ladder goes from the gear below it to tracking |
| ladder step | 16 quiet cycles, a run of equal decisions at most 9 long |
| lock | 32 quiet cycles in the tracking gear |
| loss of lock | fine held at an end 16 cycles, or a count drift of 2 since tracking began |
| band walk | fine held at an end 16 cycles, or a count drift of 2 with fine in the outer third |

The ΣΔ quantizes to a quarter of a fine unit. The half and quarter lines drive the oscillator's
two sub-unit cells, so one ΣΔ step moves the oscillator a quarter of a whole step, and a code of
32.75 applies 32 units of the bank plus both cells. Both lines reset to 0 with the code at the
fine preset, and a load sets the code to the preset with no fraction.

The ΣΔ dither keeps small fractions from stalling the lock detector. Without it, the idle
pattern of a small fraction is a slow phase ramp whose runs of equal decisions outlast the quiet
limit. At 1/64 of a step the plain ΣΔ changes its code 32 times in 1024 cycles and the dithered
one 478 times (`tb_units`). The dither moves the code by at most one quarter-unit step more than
the plain ΣΔ and leaves its mean unchanged.

## Registers

Gains are {mantissa[7:4], shift[3:0]}, worth mantissa x 2^-shift fine-code units. Unused bits
read 0.

| Address | Bits | Contents | Reset |
|---|---|---|---|
| 0 | 0 | enable | 0 |
| 0 | 1 | corrector enable | 0 |
| 0 | 2 | recalibrate (write 1, reads 0) | 0 |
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
| 9 | 5:0 | coarse code, read only | |
| 10 | 4:0 | resistance code, read only | |
| 11 | 5:0 | tn, read only | |
| 12 | 5:0 | tp, read only | |
| 13 | 7:0 | bias start-up bypass in reference cycles | 25 |
| 14 | 7:0 | fine units a count of a 128-cycle window, unsigned with 3 fractional bits | 0x70 (14) |
| 15 | 5:0 | search ceiling, the highest coarse code the search and band walk may apply | 63 |

The loss-of-lock status bit is set at the event and cleared by the next lock. A write of
register 13 restarts the bypass with the new length one cycle later, and a write of 0 ends it,
which a testbench that presets the bias voltage uses. Register 15 must be set below any code
whose frequency the divider cannot count. Its reset value lets the search try every code.

### Fine units a count

A window of W reference cycles counts f·W/(N·f_ref) divider edges, so one fine unit of step
Δf moves the count by W·Δf/(N·f_ref). Register 14 holds the inverse for the search's long
window (W = 128) in eighths:

    register 14 = round(8 × N × f_ref / (128 × Δf)) = round(N × f_ref / (16 × Δf))

At N = 26 and a 3 MHz step it is 135 (16.9 units a count). Since the search ends near N·f_ref,
the register is close to 1/(128 × Δf/f), the inverse of the fine step relative to the clock,
so it follows the corner more than N. On the bench's fitted ladders it is 8.1 to 9.9 (ss)
and 16.6 to 20.5 (ff) over N = 22, 24 and 26, and at the hot ss crossing (6.60 MHz at N = 26)
it is 7.7.

The logic cannot measure it within the 5 us lock time. A count is known to one count, and the
whole bank moves a 128-cycle count by only 3.1 to 7.8 counts on the bench's ladders. Counting W
cycles at fine 0 and again at fine 63 gives the units a count u to within a share
`256 × u / (63 × W)` of itself. Holding 25% at ff (u = 20.5) takes two windows of 333 cycles,
2.7 us after the 1.76 us search, so the bench's slowest lock (3.96 us, `search_sweep`) would
pass 6.6 us. A fixed value already lies within -32% and +72% of every ladder's need, and the
bench's searches lock with it.

The reset value is 14 (0x70). A value too low for the corner leaves the search on a band that
cannot reach the target, which the loop then leaves by a band walk after acquisition. A value
too high overstates the fine offset, so the search walks to a neighbour more often, at 137
cycles a walk (on the ss ladder, 8 of 24 searches walked twice at 14 and none at 8). The reset
value therefore lies near the fast end, above the least value that keeps every search of the ff
ladder on a reaching band. Left at its reset value, the searches of the ss and ff ladders lock
within 4.04 us and 3.63 us (`search_ladder_ss_reset14`, `search_ladder_ff_reset14`). In a sweep
outside the bench with register 14 fixed for every run, the ff ladder's searches ended on a band
that could not reach the target at 12 and below, and the ss ladder's slowest lock grew from
3.07 us at 8 to 4.51 us at 16 and 20. A value written from the fit (the model bench writes
`N × f_ref / (128 × Δf)` of the band in use) serves every corner best.

### Reset values and start state

The register reset values are parameters of `iwadcc_logic` (`RESET_CTRL` and the others) and
integer parameters of the d_cosim wrapper, so a testbench build starts from its presets with
no register writes. A build can also start the filter in a given state: with `START_STATE` set,
the integrator, the sigma-delta accumulator, the last dither and the LFSR load `START_INTEG`,
`START_ACC`, `START_DITHER` and `START_LFSR` in place of the fine preset. With `TRACE` set, the
d_cosim wrapper prints that state at every reference edge, which the loop bench reads to start
the model from the transistor loop's own state. Neither is used in the product, where both stay 0.

## d_cosim bit map

ngspice's Verilator shim addresses port bits as `1 << i`, so no port may be wider than 32 bits:
the 99-bit output is split into `dout3` (`dout[98:95]`), `dout2` (`dout[94:64]`), `dout1`
(`dout[63:32]`) and `dout0` (`dout[31:0]`). The shim takes each vector most significant bit
first, so in the instance list the inputs go as `din[19]` ... `din[0]` and the outputs as
`dout[98]` ... `dout[0]`. The make target checks that port order.

| din | Signal | dout | Signal |
|---|---|---|---|
| 0 | clk | 62:0 | fine thermometer (line i high when the code's whole units exceed i) |
| 1 | rst_n | 68:63 | coarse[5:0] |
| 2 | early | 69 | div_rst_n |
| 3 | div | 71:70 | nsel (0: /11, 1: /12, 2: /13) |
| 4 | dec | 72 | bias_en |
| 5 | both_high | 73 | bias_fast |
| 6 | reg_we | 74 | tuner_en |
| 10:7 | reg_addr | 80:75 | tn[5:0] |
| 18:11 | reg_wdata | 86:81 | tp[5:0] |
| 19 | tick | 91:87 | r[4:0] |
| | | 92 | swap |
| | | 93 | cal_en |
| | | 94 | lock |
| | | 95 | tuner range, n legs wide (rn) |
| | | 96 | tuner range, p legs wide (rp) |
| | | 97 | fine_quarter |
| | | 98 | fine_half |

## Logic bench

`benches/logic.py` (bench `logic`, no corners) builds `tests/rtl/logic_bench.cpp` with
Verilator around the whole logic and runs it, then runs the Icarus reset test
`tests/rtl/tb_reset.sv`. It prints `failures`, `cases` and `unknown_outputs`. It took 15 s with
one build job, about 14 s of it the Verilator build, 1.0 s the 37 cases and 0.2 s the reset test.

The behavioural loop works in the phase domain, one reference cycle at a time. The oscillator
has 64 geometric bands spanning a ratio of 3.98, a fine range of 1.32 coarse steps and a
random band offset of up to 0.1 of a coarse step (fine step 2.5 to 3.1 MHz near the target).
It takes the thermometer's whole units and the half and quarter lines at weights of 0.5 and
0.25 of a unit, which a case can set apart.
The divider counts oscillator phase and starts its first edge a divider period after release.
The detector adds 1 ps rms of Gaussian jitter from a fixed seed, and new codes reach the
oscillator one cycle after the edge that sets them, so a decision about one reference edge
moves the oscillator two edges later (D = 2).
The corrector model has a tuner of 0.15% of duty a code (0.30% on its wide range), a detector
offset given as a pulse-width share of the period, and a `both_high` level that rises with the
resistance code. The bench writes acquisition gains of kp 3 (0x30) and ki 0.375 (0x33), which
the model's step calls for, the reset values for tracking, and register 14 from the model's
fine step unless the case says otherwise. Every case checks that lock is reached within 5 us
of the enable unless its row says otherwise.

| Case | What it checks | Result (logic bench, behavioural loop) |
|---|---|---|
| search_low_end | target at band 1.6 of 64, N = 22 | lock 3.03 us, band 2, 0.4 ps rms |
| search_high_end | target at band 61.4, N = 26 | lock 2.59 us, band 61 |
| search_band_boundary | target half a band from the searched code | lock 3.15 us, band 31 |
| band_walk | presets one band low, fine at 32 (bound 12 us) | lock 2.53 us in the right band |
| fine_near_end | settled fine 60 of 63, then a 1.3 MHz step in lock | band step, lock 0.89 us at fine 12.7, held, fine moved 0.42 units |
| fine_end_0p69 | target 0.69 of a step above the preset band's centre, then a 1.3 MHz step | lock 0.96 us at band 31 fine 16.9, held |
| target_0p9_step | target 0.9 of a step from band 30, 8 divider phases at the first release | slowest lock 3.69 us |
| search_sweep | 168 runs: targets 0.9 of a step above bands 10.9 to 52.9, every N, 8 phases | all in the best band or next to it, slowest lock 3.96 us |
| search_ladder_ss | 24 runs on the ss fit's ladder: 8 places across a band at every N | searches end on a reaching band, 1 band step after, slowest lock 3.07 us |
| search_ladder_ff | the same on the ff fit's ladder | 4 band steps after the search, slowest lock 3.70 us |
| search_ladder_ss_reset14 | search_ladder_ss with register 14 at its reset value (14, ladder 8.1 to 9.9) | slowest lock 4.04 us |
| search_ladder_ff_reset14 | search_ladder_ff with register 14 at its reset value (ladder 16.6 to 20.5) | slowest lock 3.63 us |
| relock_n_write | N written 24 to 26 and 26 to 22 in lock | relock 2.95 us and 2.98 us |
| ladder_fraction_0p02 | code fraction 0.02, with no jitter and with 1 ps | lock 0.83 us and 0.61 us |
| hold_2000 | random decisions, divider edge on the reference edge | 2000 cycles held, no loss of lock |
| hold_100000 | as above | 100,000 cycles held, no loss of lock |
| lol_slip | one extra count, then two | one ignored, two seen after 172 cycles, divider reset, relock 2.96 us |
| lol_fine_end | 45-step frequency offset in lock | loss of lock after 226 cycles, relock 2.42 us in the next band |
| lol_preset_search | about two bands of offset in lock, started from presets | loss of lock after 244 cycles, search after 5, relock 2.97 us two bands down |
| supply_step_1mv | 13.4 MHz step in lock (about 1 mV) | loss of lock after 756 cycles, relock 2.97 us |
| gear_shift_peak | ladder steps forced at limit-cycle peaks | 2 forced, lock 1.82 us, 2000 cycles held |
| offset_500k | 500 kHz offset in tracking | peak phase error 37.4 ps, mean back to 0.0 ps |
| need_quarter_32p25 | need at 32.25 units, cells at their weights | lock 0.70 us, mean level 32.2500, codes 32.00, 32.25 and 32.50 (18, 63, 18%) |
| need_under_whole_32p995 | need at 32.995 units | lock 0.69 us, mean level 32.9951, codes 32.75, 33.00 and 33.25 (19, 64, 17%) |
| sub_units_30pct_low | both needs, cells at 0.35 and 0.175 | lock 0.66 and 1.66 us, codes on 32.25 and 32.50 (94%), 32.75 and 33.00 (72%) |
| sub_units_30pct_high | both needs, cells at 0.65 and 0.325 | lock 1.39 and 1.07 us, codes on 32.00 and 32.25 (91%), 32.75 and 33.00 (93%) |
| integrator_ends | decisions held one way, then kp alternating at each end | codes 60.50 to 63.75 and 0.00 to 3.50, no wrap |
| reset_mid_search | reset 150 cycles into the search | lock 2.98 us after the new enable |
| cal_50_offset | 50% input, detector offset 3% of the period | 50.15% after trim, 25 cycles |
| cal_60_offset | 60% input, offset 3% | 49.95% (step 0.15%) |
| cal_40_offset | 40% input, offset -3% | 50.05% (step 0.15%) |
| cal_beyond_low | 15% input, beyond the tuner's reach | duty too low flag, 25 cycles |
| cal_beyond_high | 85% input | duty too high flag, 25 cycles |
| cal_clipped_low | 24% input, offset 6%, one search past the top | duty too low flag |
| cal_clipped_high | 76% input, offset -6% | duty too high flag |
| cal_no_clock | clk_out stopped | both flags in 2 cycles, tuner parked at the N top |
| reset_mid_cal | reset 12 cycles into the calibration | calibrates to 50.00% after relock |

The four sub-unit cases hold the loop for 8000 cycles after lock. Each checks that the mean
applied level is within 0.002 units of the need, that at least half the cycles sit on the
quarter codes whose levels bracket the need, both of them in use, and that 98% lie within one
quarter step of them. In a copy of the logic with the half and quarter lines held at 0 (outside
the bench), every one of the four cases failed its bracket check, and the need of 32.25 locked in
3.08 us with one seed and not within 5 us with the two others.

A case passes on the checks named in its code, and a failing case stays in the list. Setting
`LOGIC_TRACE` prints the loop cycle by cycle, and a case name as the first argument runs the
cases whose names contain it.

In a sweep of 1680 searches built like `search_sweep` (band offsets from seeds 5000 to 6679, not
part of the bench), every target locked in the best band or next to it, the slowest in 4.18 us
(4.16 us on the logic with whole-unit codes). With whole-unit codes, a sweep of 1680 searches on
bands that overlapped their neighbours by as little as 1.1 coarse steps missed 4. The two
examined had their target within 8 units of an end in both neighbouring bands, and acquisition
overshoot held the fine code at an end long enough to step back and forth between them. With
neighbours overlapping by 1.27 steps or more every search locked. That sweep has not been run
with quarter-unit codes.

With one more cycle of latency (D = 3) the 1680 searches miss 24 (9 with whole-unit codes),
`search_sweep` misses 3 of 168 and `search_ladder_ss` locks 2 of 24 late (5.35 and 6.67 us).
The three misses of the sweep that were traced locked in the best band after 5 us. The
acquisition gear's limit cycle there held runs of 9 and 10 decisions, mostly 10, one more than
`RUN_LIMIT`, so the ladder stayed 458 to 762 cycles in the first gear. The quarter-unit code
leaves that limit cycle more regular than whole units did. With D = 4, 34 of the 37 cases fail, because
the acquisition gains (kp/ki = 8) no longer settle. The transistor loop's latency is 1.01 cycles
at tt, ss and ff (design review, Loop latency), so the bench's D = 2 holds about a cycle of
margin.

The tracking gear follows a frequency step of 2.75 MHz at a 3.02 MHz fine step, and loses lock
at 3.0 MHz in 3 of 4 seeds (a sweep of steps of 0.25 MHz outside the bench; whole-unit codes lost
lock at 3.0 MHz in all 4). Its ki moves the oscillator 1.1 kHz a cycle against a phase range of
half a reference period. A larger step, such as 1 mV of supply at the oscillator's 13.4 MHz/mV,
ends in loss of lock and a new search, as `supply_step_1mv` shows.
