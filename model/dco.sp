* behavioural oscillator: the Verilog-A model dco, compiled by openvaf into build/model/dco.osdi
* 1/f = p0 + p1*c + p2*c^2 + (q0 + q1*c)*fine, then ksupply*(vdd - vnominal) added to f, where fine is
* the thermometer count plus w_half and w_quarter for the two sub-unit lines
.subckt model_dco vdd vss bias_en bias_fast
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25
+ fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41
+ fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57
+ fine58 fine59 fine60 fine61 fine62 fine_half fine_quarter
+ osc tap
+ params: p0=340p p1=-4.2p p2=0 q0=-0.1p q1=0 w_half=0.5 w_quarter=0.25 ksupply=0 vnominal=0.7 fcenter=6.5e9
.model dco_model dco p0={p0} p1={p1} p2={p2} q0={q0} q1={q1} w_half={w_half} w_quarter={w_quarter}
+ ksupply={ksupply} vnominal={vnominal} fcenter={fcenter}
ndco osc vdd vss
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25
+ fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41
+ fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57
+ fine58 fine59 fine60 fine61 fine62 fine_half fine_quarter
+ dco_model
rtap osc tap 1
rbias_en bias_en vss 1meg
rbias_fast bias_fast vss 1meg
.ends model_dco
