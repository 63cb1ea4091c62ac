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
Nsw nb short nbf vss nmos_lvt l=20n nfin=100 ; 100 fins: shorts Rfilt and charges the 15 pF, only 0.3 V of gate drive at slow and cold

* Charge boost while short is high. Eight more units flow into eight more nb diodes, so nb
* sits at its own level but can charge Cfilt nine times faster. Both go off with fast.
Nbi shortb short vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nbj shortb short vss vss nmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nbpn pb short bpg vss nmos_lvt l=20n nfin=1 ; 1 fin: passes pb to the boost copy
Nbpp pb shortb bpg vdd pmos_lvt l=20n nfin=1 ; 1 fin: passes pb to the boost copy
Nbpu bpg short vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: holds the boost copy off
Nbnn nb short bng vss nmos_lvt l=20n nfin=1 ; 1 fin: passes nb to the boost diode
Nbnp nb shortb bng vdd pmos_lvt l=20n nfin=1 ; 1 fin: passes nb to the boost diode
Nbnd bng shortb vss vss nmos_lvt l=20n nfin=1 ; 1 fin: holds the boost diode off
Nbp nb bpg vdd vdd pmos_lvt l=40n nfin=16 ; 16 fins: eight units into nb
Nbn nb bng vss vss nmos_lvt l=40n nfin=16 ; 16 fins: eight nb diodes, the same density as Nna

* nbf low-pass, 150 us at typical. Above its corner the resistor's noise on nbf goes as
* 1/(R C^2), 625 times below the former 2.5 Mohm and 1.2 pF.
Rfilt nb nbf {10meg*rscale} ; 10 Mohm: a larger one would drop more of the nbf loads' gate leakage across it
Cfilt nbf vss {15p*cscale} ; 15 pF: sets the corner at 1.1 kHz, below the jitter band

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
Cw_shortb shortb vss {cwire*cscale}
Cw_bpg bpg vss {cwire*cscale}
Cw_bng bng vss {cwire*cscale}
.ends bias
