* Behavioural helpers shared by the *_beh blocks

* Soft logic threshold, 0 to 1 over about +-0.15 V. A steeper one switches within a
* single time step and quantizes every edge time to the step grid.
.func sw(x) {0.5+0.5*tanh(15*(x))}

* Output stage: regenerate, one RC for delay and edge shape, then a source resistance
.subckt edge_beh vdd vss in out tau=6p rout=300
Bdrive drive vss V=v(vdd,vss)*sw(v(in,vss)-0.5*v(vdd,vss))
Rdelay drive slow {tau/2f}
Cdelay slow vss 2f
Bfollow follow vss V=v(slow,vss)
Rout follow out {rout}
.ends

* Edge-triggered D flip-flop with asynchronous reset, as a track-and-hold master-slave.
* The master tracks below 0.3 vdd and the slave above 0.7 vdd, so they are never
* transparent together. The reset conductance is ten times the track conductance, so
* reset wins while the master is transparent.
.subckt dff_beh vdd vss clk d rst q qb tau=6p
Bmaster vss m I=1m*((1-sw(v(clk,vss)-0.3*v(vdd,vss)))*(v(d,vss)-v(m,vss))
+ -10*sw(v(rst,vss)-0.5*v(vdd,vss))*v(m,vss))
Cmaster m vss 5f
Bslave vss s I=1m*(sw(v(clk,vss)-0.7*v(vdd,vss))*(v(vdd,vss)*sw(v(m,vss)-0.5*v(vdd,vss))-v(s,vss))
+ -10*sw(v(rst,vss)-0.5*v(vdd,vss))*v(s,vss))
Cslave s vss 5f
Binvert sb vss V=v(vdd,vss)-v(s,vss)
Xq vdd vss s q edge_beh tau={tau}
Xqb vdd vss sb qb edge_beh tau={tau}
.ends
