* behavioural corrector: no calibration and no output clock. A copy of the tap at clk_out would
* force two more short time steps on every oscillator edge, and the loop never reads it.
.subckt model_corrector vdd vss tap tuner_en tn0 tn1 tn2 tn3 tn4 tn5 tp0 tp1 tp2 tp3 tp4 tp5
+ cal_en r0 r1 r2 r3 r4 swap rp rn refo refob clk_out dec both_high tick
rtap tap vss 1meg
rclk clk_out vss 1k
rdec dec vss 1k
rboth both_high vss 1k
rtick tick vss 1k
.ends model_corrector
