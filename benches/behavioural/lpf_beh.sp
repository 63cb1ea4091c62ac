* Loop filter with the real passives and a behavioural preset to 0.35 V
.subckt lpf_beh vdd vss nb vctl preset
R1 vctl zero {8.5k*rscale}
C1 zero vss {52p*cscale}
C2 vctl vss {2.7p*cscale}
Bpreset vss vctl I=1m*sw(v(preset,vss)-0.5*v(vdd,vss))*(0.35-v(vctl,vss))
Rnb nb vss 1g
.ends
