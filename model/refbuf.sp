* behavioural reference buffer: squares the reference at half supply
.subckt model_refbuf vdd vss ref refo refob params: delay=15p
.model refbuf_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={delay} fall_delay={delay}
.model refbuf_inv d_inverter rise_delay=10p fall_delay=10p
.model refbuf_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2p t_fall=2p
* a bridge reads a crossing only at the next time point, and every digital event is one, so a
* copy of the output's event 1.01 ps late lands a point 0.01 ps past refo's half-supply crossing
.model refbuf_mark d_buffer rise_delay=1.01p fall_delay=1.01p
.model refbuf_marker dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1p t_fall=1p
cin ref vss {2f*cap_scale}
ain [ref] [ref_d] refbuf_in
ainv ref_d refb_d refbuf_inv
aout [ref_d refb_d] [refo refob] refbuf_out
amark ref_d mark_d refbuf_mark
amarker [mark_d] [mark] refbuf_marker
rmark mark vss 1meg
.ends model_refbuf
