* qbuf: two-inverter phase buffer into cload
.subckt qbuf vdd vss a y

* predriver
Nn_pre mid a vss vss nmos_lvt l=20n nfin=4 ; 4 fins: fan-out 4.4 to the output stage, 0.5 fF input
Np_pre mid a vdd vdd pmos_lvt l=20n nfin=5 ; 5 fins: p/n 5/4 for the weaker pmos

* output stage
Nn_out y mid vss vss nmos_lvt l=20n nfin=18 ; 18 fins: 15 ps fall 20-80 % into 20 fF at typical, 21 ps at slow
Np_out y mid vdd vdd pmos_lvt l=20n nfin=21 ; 21 fins: 16 ps rise at typical, 24 ps at slow, and 18/21 levels the edge delays

Cw_mid mid vss {cwire_quad*cscale}
Cw_y y vss {cwire_quad*cscale}
.ends qbuf
