* Pump stand-in: 18.4, 21 or 23.6 uA by s1 s0, soft-limited near the rails
.subckt cp_beh vdd vss nb up upb dn dnb s0 s1 out
Bpump vss out I=(18.4u+2.6u*sw(v(s0,vss)-0.5*v(vdd,vss))+5.2u*sw(v(s1,vss)-0.5*v(vdd,vss)))
+ *(sw(v(up,vss)-0.5*v(vdd,vss))*tanh(max(v(vdd,out),0)/0.05)
+ -sw(v(dn,vss)-0.5*v(vdd,vss))*tanh(max(v(out,vss),0)/0.05))
Rnb nb vss 1g
Rupb upb vss 1g
Rdnb dnb vss 1g
.ends
