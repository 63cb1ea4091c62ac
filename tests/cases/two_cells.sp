* a cut-down release gate and the phase buffer, for the netlist-copy tests
.subckt release vdd vss rel byp ref i ib q qb gi gib gq gqb
Nn_gate_q_in gated_q q gate_q_x vss nmos_lvt l=20n nfin=4 ; stacked pair
Nn_gate_q_en gate_q_x en_q vss vss nmos_lvt l=20n nfin=4 ; stacked pair
Np_gate_q_in gated_q q vdd vdd pmos_lvt l=20n nfin=3 ; rise
Np_gate_q_en gated_q en_q vdd vdd pmos_lvt l=20n nfin=3 ; rise
Nn_out_qb_in gqb gated_qb out_qb_x vss nmos_lvt l=20n nfin=8 ; stacked pair
Np_out_qb_in gqb gated_qb vdd vdd pmos_lvt l=20n nfin=6 ; rise
Cw_gated_q gated_q vss {cwire_quad*cscale}
.ends release

.subckt qbuf vdd vss a y
Nn_pre mid a vss vss nmos_lvt l=20n nfin=4 ; predriver
Np_pre mid a vdd vdd pmos_lvt l=20n nfin=5 ; predriver
Nn_out y mid vss vss nmos_lvt l=20n nfin=18 ; output
Np_out y mid vdd vdd pmos_lvt l=20n nfin=21 ; output
Cw_mid mid vss {cwire_quad*cscale}
Cw_y y vss {cwire_quad*cscale}
.ends qbuf
