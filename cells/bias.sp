* bias: resistor-referenced 10 uA unit with start-up, power-down and filtered nbf
.subckt bias vdd vss pd fast nb pb nbf

* core loop (beta multiplier, current set by the difference of two gate-source voltages over Rref)
Npa pb pb vdd vdd pmos_lvt l=40n nfin=2 ; 2 fins: pb diode at 10 uA by convention
Npc core pb vdd vdd pmos_lvt l=40n nfin=2 ; 2 fins: 1:1 copy of pb into the core diode
Nnc core core vss vss nmos_lvt l=40n nfin=8 ; 8 fins: weak inversion, so the current is n*Ut*ln(8)/Rref
Nnr pb core src vss nmos_lvt l=40n nfin=64 ; 64 fins: 8x density step sets the voltage over Rref
Rref src vss {7k*rscale}

* outputs
Npb nb pb vdd vdd pmos_lvt l=40n nfin=2 ; 2 fins: 1:1 copy of pb into the nb diode
Nna nb nb vss vss nmos_lvt l=40n nfin=2 ; 2 fins: nb diode at 10 uA by convention

* start-up: pulls pb down while nb is near vss
Nsp sense nb supa vdd pmos_lvt l=40n nfin=1 ; 1 fin: weak pull-up, under 1 uA once nb is up
Nsq supa pd vdd vdd pmos_lvt l=40n nfin=1 ; 1 fin: cuts start-up in power-down
Nsn sense nb vss vss nmos_lvt l=40n nfin=4 ; 4 fins: overpowers the pull-up once nb is up
Nsd sense pd vss vss nmos_lvt l=20n nfin=1 ; 1 fin: holds start-up off in power-down
Nsu pb sense vss vss nmos_lvt l=20n nfin=1 ; 1 fin: start-up kick into pb

* power-down
Npi pdb pd vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nni pdb pd vss vss nmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Npu pb pdb vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: pulls pb to vdd
Nnd nb pd vss vss nmos_lvt l=20n nfin=2 ; 2 fins: pulls nb to vss
Nnk core pd vss vss nmos_lvt l=20n nfin=2 ; 2 fins: pulls the core diode to vss

* filter bypass while fast or pd is high, as a mux so that no stacked node floats
Npo short pdb vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: pulls short high in power-down
Ntn short pdb fast vss nmos_lvt l=20n nfin=1 ; 1 fin: passes fast while pd is low
Ntp short pd fast vdd pmos_lvt l=20n nfin=1 ; 1 fin: passes fast while pd is low
Nsw nb short nbf vss nmos_lvt l=20n nfin=2 ; 2 fins: shorts Rfilt, 1.2 pF settles in ns

* nbf low-pass, 3 us at typical (1.9 us and 83 kHz at the fast corner)
Rfilt nb nbf {2.5meg*rscale}
Cfilt nbf vss {1.2p*cscale}

* wire loads
Cw_pb pb vss {cwire*cscale}
Cw_nb nb vss {cwire*cscale}
Cw_nbf nbf vss {cwire*cscale}
Cw_src src vss {cwire*cscale}
Cw_core core vss {cwire*cscale}
Cw_sense sense vss {cwire*cscale}
Cw_supa supa vss {cwire*cscale}
Cw_pdb pdb vss {cwire*cscale}
Cw_short short vss {cwire*cscale}
.ends bias
