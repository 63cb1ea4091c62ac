* loop filter with preset buffer
.subckt lpf vdd vss nb vctl preset

* filter
Rz vctl zero {8.5k*rscale} ; 8.5 kohm: with the pump current sets the bandwidth near 4 MHz
C1 zero vss {52p*cscale} ; 52 pF: zero near 360 kHz, so a band picked half a step off settles inside the cold start at slow_cold
C2 vctl vss {2.7p*cscale} ; 2.7 pF: ripple pole above the bandwidth

* midpoint reference, 10 uA into a resistor
Npi pref nb vss vss nmos_lvt l=40n nfin=2 ; 10 uA from the bias unit
Npd pref pref vdd vdd pmos_lvt l=40n nfin=8 ; 1.25 uA/fin: low Vsg keeps both mirrors near equal drain voltages
Npm mid pref vdd vdd pmos_lvt l=40n nfin=8 ; 10 uA into the resistor
Rmid mid vss {34.3k*rscale} ; 34.3 kohm: the mirror runs 2 % high at 0.35 V

* enable
Nenn presetb preset vss vss nmos_lvt l=20n nfin=1 ; logic inverter
Nenp presetb preset vdd vdd pmos_lvt l=20n nfin=1 ; logic inverter
Ntgn tg preset nb vss nmos_lvt l=20n nfin=1 ; passes nb to the tail gate
Ntgp tg presetb nb vdd pmos_lvt l=20n nfin=1 ; passes nb to the tail gate
Ntgoff tg presetb vss vss nmos_lvt l=20n nfin=1 ; tail gate to vss when off
Nmoff mg preset vdd vdd pmos_lvt l=20n nfin=1 ; mirror gate to vdd when off

* buffer: drives C1 directly through the output switch, since through R it would take 8.5k*52p = 440 ns
Ntail tail tg vss vss nmos_lvt l=40n nfin=80 ; 400 uA: slews 62 pF by 0.35 V well within 100 ns at the slow corner
Nin1 mg mid tail vss nmos_lvt l=20n nfin=200 ; 1 uA/fin keeps Vgs near 0.23 V, so the tail has 0.12 V at 0.35 V in
Nin2 bo zero tail vss nmos_lvt l=20n nfin=200 ; unity-gain feedback from C1
Nld mg mg vdd vdd pmos_lvt l=40n nfin=60 ; 3.3 uA/fin holds the diode node near 0.3 V
Nlo bo mg vdd vdd pmos_lvt l=40n nfin=60 ; mirror output

* output switch
* With preset low bo is pulled to vdd, so the pass device's gate sits below both of its
* terminals by at least vctl and it leaks far less than any device merely at Vgs = 0.
Npass bo preset zero vss nmos_lvt l=20n nfin=100 ; carries 400 uA while slewing from a low start
Nbup bo preset vdd vdd pmos_lvt l=20n nfin=1 ; holds bo at vdd when off

* wire loads
Cw_zero zero vss {cwire*cscale}
Cw_pref pref vss {cwire*cscale}
Cw_mid mid vss {cwire*cscale}
Cw_presetb presetb vss {cwire*cscale}
Cw_tg tg vss {cwire*cscale}
Cw_mg mg vss {cwire*cscale}
Cw_tail tail vss {cwire*cscale}
Cw_bo bo vss {cwire*cscale}
.ends lpf
