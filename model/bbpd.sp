* behavioural bang-bang detector: div sampled on the rising refo edge, retimed on its falling edge
.subckt model_bbpd vdd vss refo div divb early params: offset=0
* a positive offset (t_div - t_refo at the decision threshold, seconds) delays refo, a negative one delays div
.model bbpd_refo adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={15p+max(offset,0)} fall_delay={15p+max(offset,0)}
.model bbpd_div adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={15p+max(-offset,0)} fall_delay={15p+max(-offset,0)}
.model bbpd_inv d_inverter rise_delay=10p fall_delay=10p
.model bbpd_flop d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p
.model bbpd_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p
aclk [refo] [clk_d] bbpd_refo
adiv [div] [div_d] bbpd_div
ainv clk_d clkb_d bbpd_inv
asample div_d clk_d null null sample_d null bbpd_flop
aretime sample_d clkb_d null null early_d null bbpd_flop
aout [early_d] [early] bbpd_out
rdivb divb vss 1meg
.ends model_bbpd
