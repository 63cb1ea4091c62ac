* window comparator on vctl
.subckt wincmp vdd vss nb vctl hi lo

* reference current, 0.625 uA a fin
* Every threshold is this current into a resistor, and the caps filter the pairs' kickback.
Nri rg nb vss vss nmos_lvt l=40n nfin=2 ; 10 uA from the bias unit
Nrd rg rg vdd vdd pmos_lvt l=40n nfin=16 ; diode, 0.625 uA/fin
* A hysteresis fin kicks rg through its gate capacitance when it switches. Undecoupled,
* the kick moved the thresholds back across vctl and the comparator chattered.
Crg rg vdd {1p*cscale}

* hi threshold: 23 fins into 32 kohm is 0.46 V, one fin steered away with hi high gives 20 mV hysteresis
* Each hysteresis fin is steered by a pmos and an nmos on one gate, so the two overlap and the
* fin's drain node never floats.
Nhs thi rg vdd vdd pmos_lvt l=40n nfin=22 ; fixed part of the threshold current
Nhh hs rg vdd vdd pmos_lvt l=40n nfin=1 ; hysteresis fin
Nhon thi hi hs vdd pmos_lvt l=20n nfin=1 ; into the ladder while hi is low
Nhoff hs hi vss vss nmos_lvt l=20n nfin=1 ; to vss while hi is high
Rhi thi vss {32k*rscale}
Cthi thi vss {0.5p*cscale}

* lo threshold: 12 fins into 30.3 kohm is 0.24 V, the hysteresis fin added with lo high
Nls tlo rg vdd vdd pmos_lvt l=40n nfin=12 ; fixed part of the threshold current
Nlh ls rg vdd vdd pmos_lvt l=40n nfin=1 ; hysteresis fin
Nlon tlo lob ls vdd pmos_lvt l=20n nfin=1 ; into the ladder while lo is high
Nloff ls lob vss vss nmos_lvt l=20n nfin=1 ; to vss while lo is low
Rlo tlo vss {30.3k*rscale} ; 30.3 kohm: the mirror runs 5 % high with its drain at 0.24 V
Ctlo tlo vss {0.5p*cscale}

* hi comparator, nmos pair for an input near 0.46 V
Nht ht nb vss vss nmos_lvt l=40n nfin=1 ; 5 uA tail
Nh1 hd vctl ht vss nmos_lvt l=40n nfin=48 ; 48 fins in and 48 in the load give 4.3 mV offset sigma
Nh2 ho thi ht vss nmos_lvt l=40n nfin=48 ; threshold side
Nh3 hd hd vdd vdd pmos_lvt l=40n nfin=48 ; mirror load
Nh4 ho hd vdd vdd pmos_lvt l=40n nfin=48 ; mirror load
Nhi1n hib ho vss vss nmos_lvt l=40n nfin=1 ; weak pull-down: ho only falls to about 0.26 V
Nhi1p hib ho vdd vdd pmos_lvt l=20n nfin=4 ; strong pull-up raises the trip point
* 20 fF on ho and lout absorbs the first inverter's Miller kick, which otherwise pushes
* the pair's output past its tail node at the trip.
Cho ho vss {20f*cscale}
Nhi2n hi hib vss vss nmos_lvt l=40n nfin=1 ; output inverter, slow edges are fine here
Nhi2p hi hib vdd vdd pmos_lvt l=40n nfin=1 ; output inverter

* lo comparator, pmos pair for an input near 0.24 V
Nlt lt rg vdd vdd pmos_lvt l=40n nfin=8 ; 5 uA tail
Nl1 ld tlo lt vdd pmos_lvt l=40n nfin=48 ; 48 fins in and 48 in the load give 4.3 mV offset sigma
Nl2 lout vctl lt vdd pmos_lvt l=40n nfin=48 ; vctl side
Nl3 ld ld vss vss nmos_lvt l=40n nfin=48 ; mirror load
Nl4 lout ld vss vss nmos_lvt l=40n nfin=48 ; mirror load
Nli1n lob lout vss vss nmos_lvt l=20n nfin=4 ; strong pull-down lowers the trip point
Nli1p lob lout vdd vdd pmos_lvt l=40n nfin=1 ; weak pull-up: lout only rises to about 0.45 V
Clout lout vss {20f*cscale}
Nli2n lo lob vss vss nmos_lvt l=40n nfin=1 ; output inverter, slow edges are fine here
Nli2p lo lob vdd vdd pmos_lvt l=40n nfin=1 ; output inverter

* wire loads
Cw_rg rg vss {cwire*cscale}
Cw_thi thi vss {cwire*cscale}
Cw_hs hs vss {cwire*cscale}
Cw_tlo tlo vss {cwire*cscale}
Cw_ls ls vss {cwire*cscale}
Cw_ht ht vss {cwire*cscale}
Cw_hd hd vss {cwire*cscale}
Cw_ho ho vss {cwire*cscale}
Cw_hib hib vss {cwire*cscale}
Cw_hi hi vss {cwire*cscale}
Cw_lt lt vss {cwire*cscale}
Cw_ld ld vss {cwire*cscale}
Cw_lout lout vss {cwire*cscale}
Cw_lob lob vss {cwire*cscale}
Cw_lo lo vss {cwire*cscale}
.ends wincmp
