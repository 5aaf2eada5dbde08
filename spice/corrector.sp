* duty-cycle corrector: tuner, output buffer and the duty detector on clk_out
* refob is not needed; window, comparator clock and cap reset are all made from refo retimed to clk_out
.subckt corrector vdd vss tap en tn5 tn4 tn3 tn2 tn1 tn0 tp5 tp4 tp3 tp2 tp1 tp0
+ refo cal_en r4 r3 r2 r1 r0 swap clk_out dec both_high rp rn tick

xtuner vdd vss tap en tn5 tn4 tn3 tn2 tn1 tn0 tp5 tp4 tp3 tp2 tp1 tp0 rp rn tuned dcc_tuner
xbuf vdd vss tuned clk_out outbuf

* detector, static while cal_en is low
* swap exchanges the clock phases ahead of the clock gate, which chops the gate, both halves and the
* comparator, so the detector's own half swap stays low
xpg vdd vss clk_out refo cal_en swap decided even odd strobe clear dcc_pulsegen
xdet vdd vss even odd vss r4 r3 r2 r1 r0 strobe clear ve vo both_high dcc_detector
xcmp vdd vss ve vo cal_en strobe dec tick decided dcc_comparator

.ends corrector
