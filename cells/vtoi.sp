* vtoi: complementary transconductor sinking the fine-tune current from the oscillator header
.subckt vtoi vdd vss nbf vctl itune
Ngn itune vctl vss vss nmos_lvt l=40n nfin=1 ; 1 fin: sinks more as vctl rises, carries the top of the window
Ngp itune vctl vdd vdd pmos_lvt l=40n nfin=1 ; 1 fin: sources less as vctl rises, carries the bottom of the window
Noff itune nbf vss vss nmos_lvt l=40n nfin=2 ; 2 fins: 10 uA offset keeps the net current a sink down to vctl 0.18 V
Cw_itune itune vss {cwire*cscale}
.ends vtoi
