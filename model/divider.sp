* behavioural divider: the oscillator gated by the retimed release, divided by 22, 24 or 26
* nsel1 nsel0 = 00 gives 22, 01 gives 24, 10 gives 26
* delay: clock to div; lead: oscillator edges by which the first div edge after a release comes
* ahead of a whole divider period, 0 to 21
.subckt model_divider vdd vss osc div_rst_n nsel1 nsel0 div divb params: delay=50p lead=0
.model divider_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p
.model divider_inv d_inverter rise_delay=5p fall_delay=5p
.model divider_and d_and rise_delay=5p fall_delay=5p
.model divider_or d_or rise_delay=5p fall_delay=5p
.model divider_flop d_dff clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p
.model divider_fast_and d_and rise_delay=1p fall_delay=1p
.model divider_fast_or d_or rise_delay=1p fall_delay=1p
.model divider_fast_flop d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
.model divider_one d_pullup
.model divider_22 d_fdiv div_factor=22 high_cycles=11 i_count=0 rise_delay=5p fall_delay=5p
.model divider_24 d_fdiv div_factor=24 high_cycles=12 i_count=0 rise_delay=5p fall_delay=5p
.model divider_26 d_fdiv div_factor=26 high_cycles=13 i_count=0 rise_delay=5p fall_delay=5p
* the parking counters run lead edges behind the output counters (i_count N - lead, 0 for no lead)
.model divider_park22 d_fdiv div_factor=22 high_cycles=11 i_count={lead > 0 ? 22 - lead : 0} rise_delay=1p
+ fall_delay=1p
.model divider_park24 d_fdiv div_factor=24 high_cycles=12 i_count={lead > 0 ? 24 - lead : 0} rise_delay=1p
+ fall_delay=1p
.model divider_park26 d_fdiv div_factor=26 high_cycles=13 i_count={lead > 0 ? 26 - lead : 0} rise_delay=1p
+ fall_delay=1p
* the last gate carries what the others and the output's 2 ps ramp leave of the clock-to-div
* delay. A slow ramp would do the same, but the detector's bridge reads a crossing only at the
* next time point. Every digital event is one, so a copy of div's event 1.01 ps late lands a point
* 0.01 ps past its half-supply crossing, where the detector reads it.
.model divider_last d_buffer rise_delay={max(delay-26p,1p)} fall_delay={max(delay-26p,1p)}
.model divider_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2p t_fall=2p
.model divider_mark d_buffer rise_delay=1.01p fall_delay=1.01p
.model divider_marker dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1p t_fall=1p
ain [osc div_rst_n nsel1 nsel0] [osc_d run_d sel1_d sel0_d] divider_in

* the release is retimed to a falling edge, so the gate opens while the oscillator is low and the
* first count is a whole period. Every event on the oscillator's path forces a short time step,
* so the path holds only the bridge and the gate.
aoscb osc_d oscb_d divider_inv
aretime run_d oscb_d null null counting_d null divider_flop
agate [osc_d enable_d] gated_d divider_and

* the counters have no reset, so in reset they run on until the selected parking counter rises
* and are held there (parked). The output counter then stands N - lead edges past its own rising
* edge, so a release counts N - lead edges to its next one, as the transistor counter does from its
* reset state, and div holds the level of that place through the reset, as the transistor's does.
* The parking path must close the gate within one oscillator period of the edge, hence its 1 ps
* delays, and the park is cleared by the retimed release, so the gate never opens on a high input.
aone one_d divider_one
arunb run_d runb_d divider_inv
apark one_d park_d null counting_d parked_d parkedb_d divider_fast_flop
aidle [runb_d parkedb_d] idle_d divider_fast_and
aenable [counting_d idle_d] enable_d divider_fast_or

* three output counters and three parking counters, one of each selected
acount22 gated_d out22_d divider_22
acount24 gated_d out24_d divider_24
acount26 gated_d out26_d divider_26
aparks22 gated_d park22_d divider_park22
aparks24 gated_d park24_d divider_park24
aparks26 gated_d park26_d divider_park26
ansel1 sel1_d sel1b_d divider_inv
ansel0 sel0_d sel0b_d divider_inv
apick22 [out22_d sel1b_d sel0b_d] pick22_d divider_and
apick24 [out24_d sel1b_d sel0_d] pick24_d divider_and
apick26 [out26_d sel1_d sel0b_d] pick26_d divider_and
amux [pick22_d pick24_d pick26_d] out_d divider_or
apark22 [park22_d sel1b_d sel0b_d] parkpick22_d divider_fast_and
apark24 [park24_d sel1b_d sel0_d] parkpick24_d divider_fast_and
apark26 [park26_d sel1_d sel0b_d] parkpick26_d divider_fast_and
aparkmux [parkpick22_d parkpick24_d parkpick26_d] park_d divider_fast_or
alast out_d div_d divider_last
ainvout div_d divb_d divider_inv
aout [div_d divb_d] [div divb] divider_out
amark div_d mark_d divider_mark
amarker [mark_d] [mark] divider_marker
rmark mark vss 1meg
.ends model_divider
