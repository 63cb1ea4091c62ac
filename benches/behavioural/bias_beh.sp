* Bias stand-in: 10 uA into the diode devices of the bias convention
.subckt bias_beh vdd vss pd fast nb pb nbf
Inb vdd nb 10u
Nnb nb nb vss vss nmos_lvt l=40n nfin=2
Ipb pb vss 10u
Npb pb pb vdd vdd pmos_lvt l=40n nfin=2
* nbf corner near 100 kHz
Rnbf nb nbf 1.6meg
Cnbf nbf vss 1p
Rpd pd vss 1g
Rfast fast vss 1g
.ends
