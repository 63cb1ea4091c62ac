* vco: four-stage pseudo-differential current-starved ring with a 15-cell unary band DAC
.subckt vco vdd vss nbf itune b0 b1 b2 b3 slow op on

* header
Nhd itune itune vdd vdd pmos_lvt l=40n nfin=864 ; 864 fins: 8x a ring source, so a 55 uA band cell moves each source by 6.9 uA
Nbase itune nbf vss vss nmos_lvt l=40n nfin=177 ; 177 fins: 885 uA from the 10 uA unit sets band 0 with the vtoi offset
Ncp nbr itune vdd vdd pmos_lvt l=40n nfin=432 ; 432 fins: four ring sources' current into the nbr diode, which quarters the mirror's relative noise
Ncn nbr nbr vss vss nmos_lvt l=40n nfin=432 ; 432 fins: four nmos ring sources, so each source copies 1:4 at the same density

* band DAC
xdac vdd vss nbf itune b0 b1 b2 b3 slow vco_dac

* ring, with rb4 crossing into ra1 and ra4 into rb1
xra1 vdd vss itune nbr rb4 rb1 ra1 vco_kicked
xra2 vdd vss itune nbr ra1 rb2 ra2 vco_half
xra3 vdd vss itune nbr ra2 rb3 ra3 vco_half
xra4 vdd vss itune nbr ra3 rb4 ra4 vco_half
xrb1 vdd vss itune nbr ra4 ra1 rb1 vco_half
xrb2 vdd vss itune nbr rb1 ra2 rb2 vco_half
xrb3 vdd vss itune nbr rb2 ra3 rb3 vco_half
xrb4 vdd vss itune nbr rb3 ra4 rb4 vco_half

* outputs
xbufa vdd vss ra4 op vco_buffer
xbufb vdd vss rb4 on vco_buffer

* wire loads
Cw_itune itune vss {cwire*cscale}
Cw_nbr nbr vss {cwire*cscale}
Cw_ra1 ra1 vss {cwire*cscale}
Cw_ra2 ra2 vss {cwire*cscale}
Cw_ra3 ra3 vss {cwire*cscale}
Cw_ra4 ra4 vss {cwire*cscale}
Cw_rb1 rb1 vss {cwire*cscale}
Cw_rb2 rb2 vss {cwire*cscale}
Cw_rb3 rb3 vss {cwire*cscale}
Cw_rb4 rb4 vss {cwire*cscale}
Cw_op op vss {cwire*cscale}
Cw_on on vss {cwire*cscale}
.ends vco

* One side of a ring stage. The cross-coupled pair has its own sources at a quarter of the
* main ones. On shared sources it took the whole source current from the node it fought,
* so the edges waited on the switches' thresholds instead of the current.
.subckt vco_half vdd vss itune nbr in opp out
Nsp pt itune vdd vdd pmos_lvt l=40n nfin=108 ; 108 fins: 1:8 of the header, l=40n for flicker
Nsn nt nbr vss vss nmos_lvt l=40n nfin=108 ; 108 fins: 1:1 of the nbr diode, l=40n for flicker
Nmp out in pt vdd pmos_lvt l=20n nfin=36 ; 36 fins at l=20n: switch delay stays small beside the current-limited ramp
Nmn out in nt vss nmos_lvt l=20n nfin=36 ; 36 fins at l=20n: as the pmos switch
Nlp pl itune vdd vdd pmos_lvt l=40n nfin=27 ; 27 fins: a quarter of the main source, so the latch returns about a tenth of the edge current
Nln nl nbr vss vss nmos_lvt l=40n nfin=27 ; 27 fins: a quarter of the main source
Nxp out opp pl vdd pmos_lvt l=20n nfin=18 ; 18 fins: half the main switch, its source sets the current
Nxn out opp nl vss nmos_lvt l=20n nfin=18 ; 18 fins: half the main switch

* wire loads
Cw_pt pt vss {cwire*cscale}
Cw_nt nt vss {cwire*cscale}
Cw_pl pl vss {cwire*cscale}
Cw_nl nl vss {cwire*cscale}
.ends vco_half

* ra1's side of the first stage, with the common-mode kick. With the latch weaker than the
* main path, a ring held with both sides equal stays latched, so each stack feeds out from
* its own idle main source only while out and opp agree.
.subckt vco_kicked vdd vss itune nbr in opp out
Nsp pt itune vdd vdd pmos_lvt l=40n nfin=108 ; 108 fins: 1:8 of the header, l=40n for flicker
Nsn nt nbr vss vss nmos_lvt l=40n nfin=108 ; 108 fins: 1:1 of the nbr diode, l=40n for flicker
Nmp out in pt vdd pmos_lvt l=20n nfin=36 ; 36 fins at l=20n: switch delay stays small beside the current-limited ramp
Nmn out in nt vss nmos_lvt l=20n nfin=36 ; 36 fins at l=20n: as the pmos switch
Nlp pl itune vdd vdd pmos_lvt l=40n nfin=27 ; 27 fins: a quarter of the main source, so the latch returns about a tenth of the edge current
Nln nl nbr vss vss nmos_lvt l=40n nfin=27 ; 27 fins: a quarter of the main source
Nxp out opp pl vdd pmos_lvt l=20n nfin=18 ; 18 fins: half the main switch, its source sets the current
Nxn out opp nl vss nmos_lvt l=20n nfin=18 ; 18 fins: half the main switch

* kick stacks
* In the common-mode state the stack that is off has both devices off and its middle node on
* leakage, the only such node of the running ring. A tie to either end would leave one device
* of the stack as a lone switch that pulls against ra1's own edges, so the node is left so.
Nstp1 stp out pt vdd pmos_lvt l=20n nfin=12 ; 12 fins: passes more than the latch lacks, at full gate drive
Nstp2 out opp stp vdd pmos_lvt l=20n nfin=12 ; 12 fins: same as its partner in the stack
Nstn1 stn out nt vss nmos_lvt l=20n nfin=12 ; 12 fins: pulls out down while both sides are high
Nstn2 out opp stn vss nmos_lvt l=20n nfin=12 ; 12 fins: same as its partner in the stack

* wire loads
Cw_pt pt vss {cwire*cscale}
Cw_nt nt vss {cwire*cscale}
Cw_pl pl vss {cwire*cscale}
Cw_nl nl vss {cwire*cscale}
Cw_stp stp vss {cwire*cscale}
Cw_stn stn vss {cwire*cscale}
.ends vco_kicked

.subckt vco_buffer vdd vss in out
Np1 x in vdd vdd pmos_lvt l=20n nfin=4 ; 4 fins: light load on the ring node
Nn1 x in vss vss nmos_lvt l=20n nfin=4 ; 4 fins: light load on the ring node
Np2 out x vdd vdd pmos_lvt l=20n nfin=8 ; 8 fins: drives the divider's injection gates with 10-20 ps edges
Nn2 out x vss vss nmos_lvt l=20n nfin=8 ; 8 fins: drives the divider's injection gates with 10-20 ps edges
Cw_x x vss {cwire*cscale}
.ends vco_buffer

* Band DAC. Cell k sinks 55 uA from the header for codes k and above. With slow high a cell's
* gate ramps through Rramp and Cramp, otherwise it settles in about a nanosecond.
.subckt vco_dac vdd vss nbf itune b0 b1 b2 b3 slow

* Local copy of nbf for the ramp capacitors, so cell switching never disturbs nbf. The cells
* repeat the copy's noise at their gain, and there is no filter after it, so the copy runs at
* 320 uA through a 1:1 pmos mirror.
Nq1 qp nbf vss vss nmos_lvt l=40n nfin=64 ; 64 fins: 320 uA copy of nbf, 32 units, so its relative white noise falls 32 times
Nq2 qp qp vdd vdd pmos_lvt l=40n nfin=64 ; 64 fins: pmos diode at the copy's current
Nq3 nbd qp vdd vdd pmos_lvt l=40n nfin=64 ; 64 fins: 1:1, so the mirror adds no gain to Nq1 and Nq2's noise
Nq4 nbd nbd vss vss nmos_lvt l=40n nfin=64 ; 64 fins: 5 uA a fin as in the cells, and low impedance for the ramp capacitors

* inputs
xslow vdd vss slow slowb vco_inv
xinv0 vdd vss b0 b0n vco_inv
xinv1 vdd vss b1 b1n vco_inv
xinv2 vdd vss b2 b2n vco_inv
xinv3 vdd vss b3 b3n vco_inv

* Thermometer decode of b3 b2 (h) and b1 b0 (l) from pass-gate muxes, so that no node sits
* between two stacked devices (floating stack nodes broke the operating point at the fast corner).
xh1 vdd vss b2 b3 b3n h1 vco_or
xh3 vdd vss b2 b3 b3n h3 vco_and
xh1n vdd vss h1 h1n vco_inv
xh3n vdd vss h3 h3n vco_inv
xl1 vdd vss b0 b1 b1n l1 vco_or
xl3 vdd vss b0 b1 b1n l3 vco_and
xl1n vdd vss l1 l1n vco_inv
xl3n vdd vss l3 l3n vco_inv
* b0n, b2n, l1n and l3n drive nothing. Their inverters only load b0, b2, l1 and l3, and
* every band figure was measured with them in place.

* cell enables (cells 4, 8 and 12 use h1, b3 and h3 directly)
xen1 vdd vss l1 h1 h1n en1 vco_or
xen2 vdd vss b1 h1 h1n en2 vco_or
xen3 vdd vss l3 h1 h1n en3 vco_or
xa5 vdd vss l1 h1 h1n a5 vco_and
xen5 vdd vss a5 b3 b3n en5 vco_or
xa6 vdd vss b1 h1 h1n a6 vco_and
xen6 vdd vss a6 b3 b3n en6 vco_or
xa7 vdd vss l3 h1 h1n a7 vco_and
xen7 vdd vss a7 b3 b3n en7 vco_or
xa9 vdd vss l1 b3 b3n a9 vco_and
xen9 vdd vss a9 h3 h3n en9 vco_or
xa10 vdd vss b1 b3 b3n a10 vco_and
xen10 vdd vss a10 h3 h3n en10 vco_or
xa11 vdd vss l3 b3 b3n a11 vco_and
xen11 vdd vss a11 h3 h3n en11 vco_or
xen13 vdd vss l1 h3 h3n en13 vco_and
xen14 vdd vss b1 h3 h3n en14 vco_and
xen15 vdd vss l3 h3 h3n en15 vco_and
xenb1 vdd vss en1 enb1 vco_inv
xenb2 vdd vss en2 enb2 vco_inv
xenb3 vdd vss en3 enb3 vco_inv
xenb5 vdd vss en5 enb5 vco_inv
xenb6 vdd vss en6 enb6 vco_inv
xenb7 vdd vss en7 enb7 vco_inv
xenb9 vdd vss en9 enb9 vco_inv
xenb10 vdd vss en10 enb10 vco_inv
xenb11 vdd vss en11 enb11 vco_inv
xenb13 vdd vss en13 enb13 vco_inv
xenb14 vdd vss en14 enb14 vco_inv
xenb15 vdd vss en15 enb15 vco_inv

* cells
xcell1 vss itune nbd slowb en1 enb1 vco_bandcell
xcell2 vss itune nbd slowb en2 enb2 vco_bandcell
xcell3 vss itune nbd slowb en3 enb3 vco_bandcell
xcell4 vss itune nbd slowb h1 h1n vco_bandcell
xcell5 vss itune nbd slowb en5 enb5 vco_bandcell
xcell6 vss itune nbd slowb en6 enb6 vco_bandcell
xcell7 vss itune nbd slowb en7 enb7 vco_bandcell
xcell8 vss itune nbd slowb b3 b3n vco_bandcell
xcell9 vss itune nbd slowb en9 enb9 vco_bandcell
xcell10 vss itune nbd slowb en10 enb10 vco_bandcell
xcell11 vss itune nbd slowb en11 enb11 vco_bandcell
xcell12 vss itune nbd slowb h3 h3n vco_bandcell
xcell13 vss itune nbd slowb en13 enb13 vco_bandcell
xcell14 vss itune nbd slowb en14 enb14 vco_bandcell
xcell15 vss itune nbd slowb en15 enb15 vco_bandcell

* wire loads
Cw_qp qp vss {cwire*cscale}
Cw_nbd nbd vss {cwire*cscale}
Cw_slowb slowb vss {cwire*cscale}
Cw_b0n b0n vss {cwire*cscale}
Cw_b1n b1n vss {cwire*cscale}
Cw_b2n b2n vss {cwire*cscale}
Cw_b3n b3n vss {cwire*cscale}
Cw_h1 h1 vss {cwire*cscale}
Cw_h3 h3 vss {cwire*cscale}
Cw_h1n h1n vss {cwire*cscale}
Cw_h3n h3n vss {cwire*cscale}
Cw_l1 l1 vss {cwire*cscale}
Cw_l3 l3 vss {cwire*cscale}
Cw_l1n l1n vss {cwire*cscale}
Cw_l3n l3n vss {cwire*cscale}
Cw_a5 a5 vss {cwire*cscale}
Cw_a6 a6 vss {cwire*cscale}
Cw_a7 a7 vss {cwire*cscale}
Cw_a9 a9 vss {cwire*cscale}
Cw_a10 a10 vss {cwire*cscale}
Cw_a11 a11 vss {cwire*cscale}
Cw_en1 en1 vss {cwire*cscale}
Cw_en2 en2 vss {cwire*cscale}
Cw_en3 en3 vss {cwire*cscale}
Cw_en5 en5 vss {cwire*cscale}
Cw_en6 en6 vss {cwire*cscale}
Cw_en7 en7 vss {cwire*cscale}
Cw_en9 en9 vss {cwire*cscale}
Cw_en10 en10 vss {cwire*cscale}
Cw_en11 en11 vss {cwire*cscale}
Cw_en13 en13 vss {cwire*cscale}
Cw_en14 en14 vss {cwire*cscale}
Cw_en15 en15 vss {cwire*cscale}
Cw_enb1 enb1 vss {cwire*cscale}
Cw_enb2 enb2 vss {cwire*cscale}
Cw_enb3 enb3 vss {cwire*cscale}
Cw_enb5 enb5 vss {cwire*cscale}
Cw_enb6 enb6 vss {cwire*cscale}
Cw_enb7 enb7 vss {cwire*cscale}
Cw_enb9 enb9 vss {cwire*cscale}
Cw_enb10 enb10 vss {cwire*cscale}
Cw_enb11 enb11 vss {cwire*cscale}
Cw_enb13 enb13 vss {cwire*cscale}
Cw_enb14 enb14 vss {cwire*cscale}
Cw_enb15 enb15 vss {cwire*cscale}
.ends vco_dac

* One band cell. d is nbd while the cell is enabled and vss otherwise, and the gate g
* follows d directly while slow is low or through Rramp while slow is high.
.subckt vco_bandcell vss itune nbd slowb en enb
Ncell itune g vss vss nmos_lvt l=40n nfin=11 ; 11 fins at 5 uA a fin: 55 uA, one band step
Npass d en nbd vss nmos_lvt l=20n nfin=2 ; 2 fins: passes nbd, carries only the ramp charge
Noff d enb vss vss nmos_lvt l=20n nfin=2 ; 2 fins: holds the cell off
Nbyp g slowb d vss nmos_lvt l=20n nfin=2 ; 2 fins: shorts Rramp, about 1 ns with 0.1 pF
Rramp g d {100meg*rscale} ; 100 Mohm: 10 us with Cramp
Cramp g vss {0.1p*cscale} ; 0.1 pF: 0.5 pF dragged the other cells' gates through nbd
Cw_g g vss {cwire*cscale}
Cw_d d vss {cwire*cscale}
.ends vco_bandcell

* decode gates
.subckt vco_inv vdd vss a y
Np y a vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: logic, drives a few gates
Nn y a vss vss nmos_lvt l=20n nfin=1 ; 1 fin: logic, drives a few gates
.ends vco_inv

* y = a while s is high, else 0
.subckt vco_and vdd vss a s sn y
Nn y s a vss nmos_lvt l=20n nfin=1 ; 1 fin: pass gate into a few gates
Np y sn a vdd pmos_lvt l=20n nfin=1 ; 1 fin: pass gate into a few gates
Nk y sn vss vss nmos_lvt l=20n nfin=1 ; 1 fin: holds y low while s is low
.ends vco_and

* y = a while s is low, else vdd
.subckt vco_or vdd vss a s sn y
Nn y sn a vss nmos_lvt l=20n nfin=1 ; 1 fin: pass gate into a few gates
Np y s a vdd pmos_lvt l=20n nfin=1 ; 1 fin: pass gate into a few gates
Nk y sn vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: holds y high while s is high
.ends vco_or
