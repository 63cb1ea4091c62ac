* Oscillator and dividers of the settling run, fitted on transistors at the corner
* The header's current-voltage relation and f(I) are the fitted laws, each a quadratic
* about its centre inside the fitted range and straight beyond it, so the laws stay
* monotonic wherever the loop takes them.
.subckt settle_vco vdd vss itune phase fnom=4g
+ ucentre=0.3 ulow=0.29 uhigh=0.31 a0=150 a1=-18000 a2=0
+ icentre=150 ilow=70 ihigh=230 b0=3.93 b1=-0.0037 b2=0

* header: vtoi sources into itune what the header and band cells leave, in uA
Bclamp uclamp vss V=min(max(v(vdd,itune), {ulow}), {uhigh})
Bcurrent current vss V={a0}+{a1}*(v(uclamp,vss)-{ucentre})+{a2}*(v(uclamp,vss)-{ucentre})^2
+ +({a1}+2*{a2}*(v(uclamp,vss)-{ucentre}))*(v(vdd,itune)-v(uclamp,vss))
Bheader itune vss I=1e-6*v(current,vss)
Cw_itune itune vss {cwire*cscale}

* frequency in GHz
Bshift ishift vss V=min(max(v(current,vss), {ilow}), {ihigh})
Bfreq freq vss V={b0}+{b1}*(v(ishift,vss)-{icentre})+{b2}*(v(ishift,vss)-{icentre})^2
+ +({b1}+2*{b2}*(v(ishift,vss)-{icentre}))*(v(current,vss)-v(ishift,vss))

* Phase in cycles, as the lead over a free-running clock at fnom, so the node stays near
* zero and neither the tolerances nor rshunt act on a growing number. The capacitor sets
* the integrator's scale, not a wire, so it takes no cscale and no wire load.
Bphase vss phase I=1e-12*(1g*v(freq,vss)-{fnom})
Cphase phase vss 1p
.ends settle_vco

* Quadrature divider (by 2) and TSPC (by 8) as phases, with the TSPC's output stage
.subckt settle_div vdd vss phase fb fnom=4g first=2 second=8 sharpness=35
Bi i vss V=({fnom}*time+v(phase,vss))/{first}
Bfbphase fbphase vss V=v(i,vss)/{second}

* High over the first half of each fb cycle, with 40 ps edges at sharpness 35 and 250 MHz.
* The RC puts the edge on a capacitor, so the deck's truncation estimate follows it, as it
* follows the kit's edges (see doc/settle.rst on the time step).
Bedge edge vss V=v(vdd,vss)*(0.5+0.5*tanh({sharpness}*sin(6.283185307179586*v(fbphase,vss))))
Redge edge po {5k*rscale}
Cedge po vss {2f*cscale}

Nb1n fbn po vss vss nmos_lvt l=20n nfin=1 ; 1 fin: the TSPC's stacked 2-fin pull-down
Nb1p fbn po vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: as the TSPC's first driver
Nb2n fb fbn vss vss nmos_lvt l=20n nfin=2 ; 2 fins: the TSPC's fb driver
Nb2p fb fbn vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: the TSPC's fb driver
Cw_fbn fbn vss {cwire*cscale}
Cw_fb fb vss {cwire*cscale}
.ends settle_div
