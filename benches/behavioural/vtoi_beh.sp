* Control voltage to tuning current, 50 uA/V about 20 uA at 0.35 V
.subckt vtoi_beh vdd vss nbf vctl itune inom=20u gtune=50u
Bsink itune vss I={inom}+{gtune}*(v(vctl,vss)-0.35)*tanh(v(itune,vss)/0.05)
Rnbf nbf vss 1g
.ends
