* behavioural reference buffer: squares the reference at half supply
.subckt model_refbuf vdd vss ref refo refob params: delay=15p
.model refbuf_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={delay} fall_delay={delay}
.model refbuf_inv d_inverter rise_delay=10p fall_delay=10p
.model refbuf_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p
cin ref vss {2f*cap_scale}
ain [ref] [ref_d] refbuf_in
ainv ref_d refb_d refbuf_inv
aout [ref_d refb_d] [refo refob] refbuf_out
.ends model_refbuf
