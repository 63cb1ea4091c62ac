* Release gate stand-in: each phase passes while rel is high, ref passes while byp is high
.subckt release_beh vdd vss rel byp ref i ib q qb gi gib gq gqb
Bgi ai vss V=v(vdd,vss)*(sw(v(byp,vss)-0.5*v(vdd,vss))*sw(v(ref,vss)-0.5*v(vdd,vss))
+ +(1-sw(v(byp,vss)-0.5*v(vdd,vss)))*sw(v(rel,vss)-0.5*v(vdd,vss))*sw(v(i,vss)-0.5*v(vdd,vss)))
Bgib aib vss V=v(vdd,vss)*(sw(v(byp,vss)-0.5*v(vdd,vss))*sw(v(ref,vss)-0.5*v(vdd,vss))
+ +(1-sw(v(byp,vss)-0.5*v(vdd,vss)))*sw(v(rel,vss)-0.5*v(vdd,vss))*sw(v(ib,vss)-0.5*v(vdd,vss)))
Bgq aq vss V=v(vdd,vss)*(sw(v(byp,vss)-0.5*v(vdd,vss))*sw(v(ref,vss)-0.5*v(vdd,vss))
+ +(1-sw(v(byp,vss)-0.5*v(vdd,vss)))*sw(v(rel,vss)-0.5*v(vdd,vss))*sw(v(q,vss)-0.5*v(vdd,vss)))
Bgqb aqb vss V=v(vdd,vss)*(sw(v(byp,vss)-0.5*v(vdd,vss))*sw(v(ref,vss)-0.5*v(vdd,vss))
+ +(1-sw(v(byp,vss)-0.5*v(vdd,vss)))*sw(v(rel,vss)-0.5*v(vdd,vss))*sw(v(qb,vss)-0.5*v(vdd,vss)))
Xgi vdd vss ai gi edge_beh
Xgib vdd vss aib gib edge_beh
Xgq vdd vss aq gq edge_beh
Xgqb vdd vss aqb gqb edge_beh
.ends
