* Phase buffer stand-in
.subckt qbuf_beh vdd vss a y
Xout vdd vss a y edge_beh tau=8p rout=400
.ends
