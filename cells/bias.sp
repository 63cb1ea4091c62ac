* bias: resistor-referenced 10 uA unit with start-up, power-down and filtered nbf
.subckt bias vdd vss pd fast nb pb nbf

* reference: a diode near its zero-TC current, forced across Rref, so the unit goes as 1/R
Npr src pb vdd vdd pmos_lvt l=40n nfin=2 ; 2 fins: unit into Rref, sets the pb convention
Rref src vss {44k*rscale} ; 44 kohm: 10 uA from the diode's 0.44 V
Npv vref pb vdd vdd pmos_lvt l=40n nfin=2 ; 2 fins: 1:1 copy of the unit into the diode
Nnv vref vref vss vss nmos_lvt l=40n nfin=1 ; 1 fin: 10 uA a fin is its zero-TC point, about 0.435 V

* amplifier holding src at vref through pb
* Rdeg lowers the pair's gm about sevenfold, so 0.15 pF at pb is enough for the dominant pole and
* the tails slew it in nanoseconds. The vref path feeds back with the wrong sign, but at
* 1/gm of the diode against Rref it is a tenth of the main loop.
Nt1 s1 nb vss vss nmos_lvt l=40n nfin=1 ; 1 fin: 5 uA tail, half the nb diode
Nt2 s2 nb vss vss nmos_lvt l=40n nfin=1 ; 1 fin: 5 uA tail
Na1 amd src s1 vss nmos_lvt l=40n nfin=8 ; 8 fins: weak inversion, 7.5 mV offset sigma
Na2 pb vref s2 vss nmos_lvt l=40n nfin=8 ; 8 fins: matches Na1
Rdeg s1 s2 {80k*rscale} ; 80 kohm: about six times 2/gm of the pair
Na3 amd amd vdd vdd pmos_lvt l=40n nfin=2 ; 2 fins: mirror load
Na4 pb amd vdd vdd pmos_lvt l=40n nfin=2 ; 2 fins: mirror load
Cc pb vdd {0.15p*cscale} ; 0.15 pF: dominant pole of the loop

* outputs
Npb nb pb vdd vdd pmos_lvt l=40n nfin=2 ; 2 fins: 1:1 copy of the unit into the nb diode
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
Nnk s1 pd vss vss nmos_lvt l=20n nfin=1 ; 1 fin: holds the pair's sources, s2 through Rdeg

* filter bypass while fast or pd is high, as a mux so that no stacked node floats
Npo short pdb vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: pulls short high in power-down
Ntn short pdb fast vss nmos_lvt l=20n nfin=1 ; 1 fin: passes fast while pd is low
Ntp short pd fast vdd pmos_lvt l=20n nfin=1 ; 1 fin: passes fast while pd is low
Nsw nb short nbf vss nmos_lvt l=20n nfin=8 ; 8 fins: shorts Rfilt, only 0.3 V of gate drive at slow and cold

* nbf low-pass, 3 us at typical (1.9 us and 83 kHz at the fast corner)
Rfilt nb nbf {2.5meg*rscale}
Cfilt nbf vss {1.2p*cscale}

* wire loads
Cw_pb pb vss {cwire*cscale}
Cw_nb nb vss {cwire*cscale}
Cw_nbf nbf vss {cwire*cscale}
Cw_src src vss {cwire*cscale}
Cw_vref vref vss {cwire*cscale}
Cw_s1 s1 vss {cwire*cscale}
Cw_s2 s2 vss {cwire*cscale}
Cw_amd amd vss {cwire*cscale}
Cw_sense sense vss {cwire*cscale}
Cw_supa supa vss {cwire*cscale}
Cw_pdb pdb vss {cwire*cscale}
Cw_short short vss {cwire*cscale}
.ends bias
