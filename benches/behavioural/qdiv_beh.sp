* Quadrature divide-by-2 as two latches in a ring, one transparent on each injection phase.
* Each latch opens above 0.7 vdd only, so the two never race through together.
.subckt qdiv_beh vdd vss nb b0 b1 b2 b3 slow injp injn i ib q qb
Blatchi vss a I=1m*sw(v(injp,vss)-0.7*v(vdd,vss))*(v(vdd,vss)*(1-sw(v(b,vss)-0.5*v(vdd,vss)))-v(a,vss))
Ca a vss 5f
Blatchq vss b I=1m*sw(v(injn,vss)-0.7*v(vdd,vss))*(v(vdd,vss)*sw(v(a,vss)-0.5*v(vdd,vss))-v(b,vss))
Cb b vss 5f
Bab ab vss V=v(vdd,vss)-v(a,vss)
Bbb bb vss V=v(vdd,vss)-v(b,vss)
Xi vdd vss a i edge_beh
Xib vdd vss ab ib edge_beh
Xq vdd vss b q edge_beh
Xqb vdd vss bb qb edge_beh
.ends
