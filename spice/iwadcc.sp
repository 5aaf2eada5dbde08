* iwadcc: analog top of the PLL, with one wrapper a block so that each can be swapped for its model
* every control line from the logic is driven by an inverter pair; the wrappers' ports are the logic-facing lines

* the pair is drawn from the kit's transistors at the kit inverter's size (3 fins), because the kit
* cell would bring its extracted network into every run
.subckt ctrl_buffer vdd vss a y
Nfirst_n mid a vss vss nmos_rvt l=20n nfin=3
Nfirst_p mid a vdd vdd pmos_rvt l=20n nfin=3
Nsecond_n y mid vss vss nmos_rvt l=20n nfin=3
Nsecond_p y mid vdd vdd pmos_rvt l=20n nfin=3
cw_a a vss {wire_cap}
cw_mid mid vss {wire_cap}
cw_y y vss {wire_cap}
.ends ctrl_buffer

* divider
.subckt iwadcc_divider vdd vss osc div_rst_n nsel1 nsel0 div divb
xbuf_rst vdd vss div_rst_n rst_n ctrl_buffer
xbuf_nsel1 vdd vss nsel1 sel1 ctrl_buffer
xbuf_nsel0 vdd vss nsel0 sel0 ctrl_buffer
xdiv vdd vss osc sel1 sel0 rst_n div divb divider
.ends iwadcc_divider

* reference buffer and detector
.subckt iwadcc_refbuf vdd vss ref refo refob
xrefbuf vdd vss ref refo refob refbuf
.ends iwadcc_refbuf

.subckt iwadcc_bbpd vdd vss refo div divb early
xbbpd vdd vss refo div divb early bbpd
.ends iwadcc_bbpd

* oscillator and its bias; the bias and the banks drive their control lines through their own kit inverters
.subckt iwadcc_dco vdd vss bias_en bias_fast
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25
+ fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41
+ fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57
+ fine58 fine59 fine60 fine61 fine62 fine_half fine_quarter osc tap
xbias vdd vss bias_en bias_fast vbp bias
xdco vdd vss vbp
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25
+ fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41
+ fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57
+ fine58 fine59 fine60 fine61 fine62 fine_half fine_quarter osc tap dco
.ends iwadcc_dco

* corrector with its clock off: cal_en reaches transistor gates in the pulse generator and comparator
.subckt iwadcc_corrector vdd vss tap tuner_en
+ tn0 tn1 tn2 tn3 tn4 tn5 tp0 tp1 tp2 tp3 tp4 tp5 cal_en r0 r1 r2
+ r3 r4 swap rp rn refo refob clk_out dec both_high tick
xbuf_cal vdd vss cal_en cal ctrl_buffer
xcorrector vdd vss tap tuner_en
+ tn5 tn4 tn3 tn2 tn1 tn0 tp5 tp4 tp3 tp2 tp1 tp0 refo cal r4 r3
+ r2 r1 r0 swap clk_out dec both_high rp rn tick corrector
.ends iwadcc_corrector

* the whole analog top; the 20 fF sampling load on clk_out is outside it
.subckt iwadcc
+ vdd vss ref clk_out refo early div dec both_high tick bias_en bias_fast coarse0 coarse1 coarse2 coarse3 coarse4
+ coarse5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14
+ fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30
+ fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46
+ fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62
+ fine_half fine_quarter div_rst_n nsel1 nsel0 tuner_en tn0 tn1 tn2 tn3 tn4 tn5 tp0 tp1 tp2 tp3 tp4 tp5
+ cal_en r0 r1 r2 r3 r4 swap rp rn
xrefbuf vdd vss ref refo refob iwadcc_refbuf
xbbpd vdd vss refo div divb early iwadcc_bbpd
xdivider vdd vss osc div_rst_n nsel1 nsel0 div divb iwadcc_divider
xdco vdd vss bias_en bias_fast
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25
+ fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41
+ fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57
+ fine58 fine59 fine60 fine61 fine62 fine_half fine_quarter osc tap iwadcc_dco
xcorrector vdd vss tap tuner_en
+ tn0 tn1 tn2 tn3 tn4 tn5 tp0 tp1 tp2 tp3 tp4 tp5 cal_en r0 r1 r2
+ r3 r4 swap rp rn refo refob clk_out dec both_high tick iwadcc_corrector
.ends iwadcc
