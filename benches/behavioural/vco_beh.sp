* Oscillator as a phase integrator on the band plan
* The header node sits 0.25 V below vdd, and the current vtoi sinks from it sets the
* frequency: f = f0 + k fstep + kvco (itune - inom)/gtune.
.subckt vco_beh vdd vss nbf itune b0 b1 b2 b3 slow op on f0=2.71g fstep=0.25g kvco=1.6g
+ inom=20u gtune=50u phase0=0.6 sharpness=3
Vheader vdd itune 0.25

* band code
Bband band vss V=sw(v(b0,vss)-0.5*v(vdd,vss))+2*sw(v(b1,vss)-0.5*v(vdd,vss))
+ +4*sw(v(b2,vss)-0.5*v(vdd,vss))+8*sw(v(b3,vss)-0.5*v(vdd,vss))
Bfreq freq vss V=({f0}+{fstep}*v(band,vss)+{kvco}*(i(Vheader)-{inom})/{gtune})/1g

* Phase in cycles. The deck must set .ic v(phase)=0, because the operating point of an
* integrator is otherwise left to the shunt resistance.
Bphase vss phase I=1e-12*1g*v(freq,vss)
Cphase phase vss 1p

Bop opi vss V=v(vdd,vss)*(0.5+0.5*tanh({sharpness}*sin(6.283185307179586*(v(phase,vss)+{phase0}))))
Bon oni vss V=v(vdd,vss)-v(opi,vss)
Rop opi op 300
Ron oni on 300
Rnbf nbf vss 1g
Rslow slow vss 1g
.ends
