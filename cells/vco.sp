* vco: four-stage pseudo-differential current-starved ring with a 15-cell unary band DAC
.subckt vco vdd vss nbf itune b0 b1 b2 b3 slow op on

* header (itune): base, band cells and vtoi sink from it, and the ring mirrors it 1:8
Nhd itune itune vdd vdd pmos_lvt l=40n nfin=864 ; 864 fins: 8x a ring source, so a 55 uA cell moves each stage by 6.875 uA
Nbase itune nbf vss vss nmos_lvt l=40n nfin=177 ; 177 fins: 885 uA base current sets band 0 together with the vtoi offset
Ncp nbr itune vdd vdd pmos_lvt l=40n nfin=108 ; 108 fins: one stage's current into the nmos side
Ncn nbr nbr vss vss nmos_lvt l=40n nfin=108 ; 108 fins: diode for the nmos sources

* ring
* The cross-coupled pair of each node has its own sources at a quarter of the main ones. On shared sources it took the whole source current from the node it fought, so the edges waited on the switches' thresholds instead of the current.
Nspra1 ptra1 itune vdd vdd pmos_lvt l=40n nfin=108 ; 108 fins: starving source, l=40n for flicker
Nsnra1 ntra1 nbr vss vss nmos_lvt l=40n nfin=108 ; 108 fins: starving source, l=40n for flicker
Nmpra1 ra1 rb4 ptra1 vdd pmos_lvt l=20n nfin=36 ; 36 fins: l=20n keeps the switch delay small beside the current-limited ramp
Nmnra1 ra1 rb4 ntra1 vss nmos_lvt l=20n nfin=36 ; 36 fins: l=20n switch
Nlpra1 plra1 itune vdd vdd pmos_lvt l=40n nfin=27 ; 27 fins: latch source, a quarter of the main one
Nlnra1 nlra1 nbr vss vss nmos_lvt l=40n nfin=27 ; 27 fins: latch source
Nxpra1 ra1 rb1 plra1 vdd pmos_lvt l=20n nfin=18 ; 18 fins: cross-coupling at half the main switch
Nxnra1 ra1 rb1 nlra1 vss nmos_lvt l=20n nfin=18 ; 18 fins: cross-coupling
Nspra2 ptra2 itune vdd vdd pmos_lvt l=40n nfin=108 ; 108 fins: starving source, l=40n for flicker
Nsnra2 ntra2 nbr vss vss nmos_lvt l=40n nfin=108 ; 108 fins: starving source, l=40n for flicker
Nmpra2 ra2 ra1 ptra2 vdd pmos_lvt l=20n nfin=36 ; 36 fins: l=20n keeps the switch delay small beside the current-limited ramp
Nmnra2 ra2 ra1 ntra2 vss nmos_lvt l=20n nfin=36 ; 36 fins: l=20n switch
Nlpra2 plra2 itune vdd vdd pmos_lvt l=40n nfin=27 ; 27 fins: latch source, a quarter of the main one
Nlnra2 nlra2 nbr vss vss nmos_lvt l=40n nfin=27 ; 27 fins: latch source
Nxpra2 ra2 rb2 plra2 vdd pmos_lvt l=20n nfin=18 ; 18 fins: cross-coupling at half the main switch
Nxnra2 ra2 rb2 nlra2 vss nmos_lvt l=20n nfin=18 ; 18 fins: cross-coupling
Nspra3 ptra3 itune vdd vdd pmos_lvt l=40n nfin=108 ; 108 fins: starving source, l=40n for flicker
Nsnra3 ntra3 nbr vss vss nmos_lvt l=40n nfin=108 ; 108 fins: starving source, l=40n for flicker
Nmpra3 ra3 ra2 ptra3 vdd pmos_lvt l=20n nfin=36 ; 36 fins: l=20n keeps the switch delay small beside the current-limited ramp
Nmnra3 ra3 ra2 ntra3 vss nmos_lvt l=20n nfin=36 ; 36 fins: l=20n switch
Nlpra3 plra3 itune vdd vdd pmos_lvt l=40n nfin=27 ; 27 fins: latch source, a quarter of the main one
Nlnra3 nlra3 nbr vss vss nmos_lvt l=40n nfin=27 ; 27 fins: latch source
Nxpra3 ra3 rb3 plra3 vdd pmos_lvt l=20n nfin=18 ; 18 fins: cross-coupling at half the main switch
Nxnra3 ra3 rb3 nlra3 vss nmos_lvt l=20n nfin=18 ; 18 fins: cross-coupling
Nspra4 ptra4 itune vdd vdd pmos_lvt l=40n nfin=108 ; 108 fins: starving source, l=40n for flicker
Nsnra4 ntra4 nbr vss vss nmos_lvt l=40n nfin=108 ; 108 fins: starving source, l=40n for flicker
Nmpra4 ra4 ra3 ptra4 vdd pmos_lvt l=20n nfin=36 ; 36 fins: l=20n keeps the switch delay small beside the current-limited ramp
Nmnra4 ra4 ra3 ntra4 vss nmos_lvt l=20n nfin=36 ; 36 fins: l=20n switch
Nlpra4 plra4 itune vdd vdd pmos_lvt l=40n nfin=27 ; 27 fins: latch source, a quarter of the main one
Nlnra4 nlra4 nbr vss vss nmos_lvt l=40n nfin=27 ; 27 fins: latch source
Nxpra4 ra4 rb4 plra4 vdd pmos_lvt l=20n nfin=18 ; 18 fins: cross-coupling at half the main switch
Nxnra4 ra4 rb4 nlra4 vss nmos_lvt l=20n nfin=18 ; 18 fins: cross-coupling
Nsprb1 ptrb1 itune vdd vdd pmos_lvt l=40n nfin=108 ; 108 fins: starving source, l=40n for flicker
Nsnrb1 ntrb1 nbr vss vss nmos_lvt l=40n nfin=108 ; 108 fins: starving source, l=40n for flicker
Nmprb1 rb1 ra4 ptrb1 vdd pmos_lvt l=20n nfin=36 ; 36 fins: l=20n keeps the switch delay small beside the current-limited ramp
Nmnrb1 rb1 ra4 ntrb1 vss nmos_lvt l=20n nfin=36 ; 36 fins: l=20n switch
Nlprb1 plrb1 itune vdd vdd pmos_lvt l=40n nfin=27 ; 27 fins: latch source, a quarter of the main one
Nlnrb1 nlrb1 nbr vss vss nmos_lvt l=40n nfin=27 ; 27 fins: latch source
Nxprb1 rb1 ra1 plrb1 vdd pmos_lvt l=20n nfin=18 ; 18 fins: cross-coupling at half the main switch
Nxnrb1 rb1 ra1 nlrb1 vss nmos_lvt l=20n nfin=18 ; 18 fins: cross-coupling
Nsprb2 ptrb2 itune vdd vdd pmos_lvt l=40n nfin=108 ; 108 fins: starving source, l=40n for flicker
Nsnrb2 ntrb2 nbr vss vss nmos_lvt l=40n nfin=108 ; 108 fins: starving source, l=40n for flicker
Nmprb2 rb2 rb1 ptrb2 vdd pmos_lvt l=20n nfin=36 ; 36 fins: l=20n keeps the switch delay small beside the current-limited ramp
Nmnrb2 rb2 rb1 ntrb2 vss nmos_lvt l=20n nfin=36 ; 36 fins: l=20n switch
Nlprb2 plrb2 itune vdd vdd pmos_lvt l=40n nfin=27 ; 27 fins: latch source, a quarter of the main one
Nlnrb2 nlrb2 nbr vss vss nmos_lvt l=40n nfin=27 ; 27 fins: latch source
Nxprb2 rb2 ra2 plrb2 vdd pmos_lvt l=20n nfin=18 ; 18 fins: cross-coupling at half the main switch
Nxnrb2 rb2 ra2 nlrb2 vss nmos_lvt l=20n nfin=18 ; 18 fins: cross-coupling
Nsprb3 ptrb3 itune vdd vdd pmos_lvt l=40n nfin=108 ; 108 fins: starving source, l=40n for flicker
Nsnrb3 ntrb3 nbr vss vss nmos_lvt l=40n nfin=108 ; 108 fins: starving source, l=40n for flicker
Nmprb3 rb3 rb2 ptrb3 vdd pmos_lvt l=20n nfin=36 ; 36 fins: l=20n keeps the switch delay small beside the current-limited ramp
Nmnrb3 rb3 rb2 ntrb3 vss nmos_lvt l=20n nfin=36 ; 36 fins: l=20n switch
Nlprb3 plrb3 itune vdd vdd pmos_lvt l=40n nfin=27 ; 27 fins: latch source, a quarter of the main one
Nlnrb3 nlrb3 nbr vss vss nmos_lvt l=40n nfin=27 ; 27 fins: latch source
Nxprb3 rb3 ra3 plrb3 vdd pmos_lvt l=20n nfin=18 ; 18 fins: cross-coupling at half the main switch
Nxnrb3 rb3 ra3 nlrb3 vss nmos_lvt l=20n nfin=18 ; 18 fins: cross-coupling
Nsprb4 ptrb4 itune vdd vdd pmos_lvt l=40n nfin=108 ; 108 fins: starving source, l=40n for flicker
Nsnrb4 ntrb4 nbr vss vss nmos_lvt l=40n nfin=108 ; 108 fins: starving source, l=40n for flicker
Nmprb4 rb4 rb3 ptrb4 vdd pmos_lvt l=20n nfin=36 ; 36 fins: l=20n keeps the switch delay small beside the current-limited ramp
Nmnrb4 rb4 rb3 ntrb4 vss nmos_lvt l=20n nfin=36 ; 36 fins: l=20n switch
Nlprb4 plrb4 itune vdd vdd pmos_lvt l=40n nfin=27 ; 27 fins: latch source, a quarter of the main one
Nlnrb4 nlrb4 nbr vss vss nmos_lvt l=40n nfin=27 ; 27 fins: latch source
Nxprb4 rb4 ra4 plrb4 vdd pmos_lvt l=20n nfin=18 ; 18 fins: cross-coupling at half the main switch
Nxnrb4 rb4 ra4 nlrb4 vss nmos_lvt l=20n nfin=18 ; 18 fins: cross-coupling

* Common-mode kick on ra1. With the latch weaker than the main path, a ring held with both sides equal stays latched, so each stack feeds ra1 from its own idle source only while ra1 and rb1 agree.
Nstp1 stp ra1 ptra1 vdd pmos_lvt l=20n nfin=12 ; 12 fins: passes more than the latch lacks, at full gate drive
Nstp2 ra1 rb1 stp vdd pmos_lvt l=20n nfin=12 ; 12 fins: second of the stack
Nstn1 stn ra1 ntra1 vss nmos_lvt l=20n nfin=12 ; 12 fins: pulls ra1 down while both sides are high
Nstn2 ra1 rb1 stn vss nmos_lvt l=20n nfin=12 ; 12 fins: second of the stack
* With both gates of a stack off its middle node floats, and at -40 C the model then returns NaN in the operating point, so each middle node is tied to its source through 1 Mohm.
Rstp stp ptra1 {1meg*rscale}
Rstn stn ntra1 {1meg*rscale}

* output buffers
Npo1ra xra ra4 vdd vdd pmos_lvt l=20n nfin=4 ; 4 fins: first buffer, light load on the ring
Nno1ra xra ra4 vss vss nmos_lvt l=20n nfin=4 ; 4 fins: first buffer, light load on the ring
Npo2ra op xra vdd vdd pmos_lvt l=20n nfin=8 ; 8 fins: drives the injection gates with 10-20 ps edges
Nno2ra op xra vss vss nmos_lvt l=20n nfin=8 ; 8 fins: drives the injection gates with 10-20 ps edges
Npo1rb xrb rb4 vdd vdd pmos_lvt l=20n nfin=4 ; 4 fins: first buffer, light load on the ring
Nno1rb xrb rb4 vss vss nmos_lvt l=20n nfin=4 ; 4 fins: first buffer, light load on the ring
Npo2rb on xrb vdd vdd pmos_lvt l=20n nfin=8 ; 8 fins: drives the injection gates with 10-20 ps edges
Nno2rb on xrb vss vss nmos_lvt l=20n nfin=8 ; 8 fins: drives the injection gates with 10-20 ps edges

* local copy of nbf that charges the ramp capacitors, so cell switching never disturbs nbf
Nq1 qp nbf vss vss nmos_lvt l=40n nfin=2 ; 2 fins: 10 uA copy of nbf
Nq2 qp qp vdd vdd pmos_lvt l=40n nfin=2 ; 2 fins: pmos diode
Nq3 nbd qp vdd vdd pmos_lvt l=40n nfin=8 ; 8 fins: 40 uA into the nbd diode
Nq4 nbd nbd vss vss nmos_lvt l=40n nfin=8 ; 8 fins: nbd diode at the density of nb, low impedance for the ramp capacitors

Npsl slowb slow vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nnsl slowb slow vss vss nmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
* band decoder, built from pass-gate muxes: no stacked devices, so no node floats at any code (floating stack nodes broke the operating point at the fast corner)
Npi0 b0n b0 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nni0 b0n b0 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Npi1 b1n b1 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nni1 b1n b1 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Npi2 b2n b2 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nni2 b2n b2 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Npi3 b3n b3 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nni3 b3n b3 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nth1n h1 b3n b2 vss nmos_lvt l=20n nfin=1 ; 1 fin: pass gate
Nth1p h1 b3 b2 vdd pmos_lvt l=20n nfin=1 ; 1 fin: pass gate
Nkh1 h1 b3n vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: pulls high while s is high
Nth3n h3 b3 b2 vss nmos_lvt l=20n nfin=1 ; 1 fin: pass gate
Nth3p h3 b3n b2 vdd pmos_lvt l=20n nfin=1 ; 1 fin: pass gate
Nkh3 h3 b3n vss vss nmos_lvt l=20n nfin=1 ; 1 fin: pulls low while s is low
Nph1i h1n h1 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nnh1i h1n h1 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nph3i h3n h3 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nnh3i h3n h3 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Ntl1n l1 b1n b0 vss nmos_lvt l=20n nfin=1 ; 1 fin: pass gate
Ntl1p l1 b1 b0 vdd pmos_lvt l=20n nfin=1 ; 1 fin: pass gate
Nkl1 l1 b1n vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: pulls high while s is high
Ntl3n l3 b1 b0 vss nmos_lvt l=20n nfin=1 ; 1 fin: pass gate
Ntl3p l3 b1n b0 vdd pmos_lvt l=20n nfin=1 ; 1 fin: pass gate
Nkl3 l3 b1n vss vss nmos_lvt l=20n nfin=1 ; 1 fin: pulls low while s is low
Npl1i l1n l1 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nnl1i l1n l1 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Npl3i l3n l3 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nnl3i l3n l3 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Ntd1n en1 h1n l1 vss nmos_lvt l=20n nfin=1 ; 1 fin: pass gate
Ntd1p en1 h1 l1 vdd pmos_lvt l=20n nfin=1 ; 1 fin: pass gate
Nkd1 en1 h1n vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: pulls high while s is high
Npe1 enb1 en1 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nne1 enb1 en1 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Ntd2n en2 h1n b1 vss nmos_lvt l=20n nfin=1 ; 1 fin: pass gate
Ntd2p en2 h1 b1 vdd pmos_lvt l=20n nfin=1 ; 1 fin: pass gate
Nkd2 en2 h1n vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: pulls high while s is high
Npe2 enb2 en2 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nne2 enb2 en2 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Ntd3n en3 h1n l3 vss nmos_lvt l=20n nfin=1 ; 1 fin: pass gate
Ntd3p en3 h1 l3 vdd pmos_lvt l=20n nfin=1 ; 1 fin: pass gate
Nkd3 en3 h1n vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: pulls high while s is high
Npe3 enb3 en3 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nne3 enb3 en3 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nta5n a5 h1 l1 vss nmos_lvt l=20n nfin=1 ; 1 fin: pass gate
Nta5p a5 h1n l1 vdd pmos_lvt l=20n nfin=1 ; 1 fin: pass gate
Nka5 a5 h1n vss vss nmos_lvt l=20n nfin=1 ; 1 fin: pulls low while s is low
Ntd5n en5 b3n a5 vss nmos_lvt l=20n nfin=1 ; 1 fin: pass gate
Ntd5p en5 b3 a5 vdd pmos_lvt l=20n nfin=1 ; 1 fin: pass gate
Nkd5 en5 b3n vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: pulls high while s is high
Npe5 enb5 en5 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nne5 enb5 en5 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nta6n a6 h1 b1 vss nmos_lvt l=20n nfin=1 ; 1 fin: pass gate
Nta6p a6 h1n b1 vdd pmos_lvt l=20n nfin=1 ; 1 fin: pass gate
Nka6 a6 h1n vss vss nmos_lvt l=20n nfin=1 ; 1 fin: pulls low while s is low
Ntd6n en6 b3n a6 vss nmos_lvt l=20n nfin=1 ; 1 fin: pass gate
Ntd6p en6 b3 a6 vdd pmos_lvt l=20n nfin=1 ; 1 fin: pass gate
Nkd6 en6 b3n vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: pulls high while s is high
Npe6 enb6 en6 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nne6 enb6 en6 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nta7n a7 h1 l3 vss nmos_lvt l=20n nfin=1 ; 1 fin: pass gate
Nta7p a7 h1n l3 vdd pmos_lvt l=20n nfin=1 ; 1 fin: pass gate
Nka7 a7 h1n vss vss nmos_lvt l=20n nfin=1 ; 1 fin: pulls low while s is low
Ntd7n en7 b3n a7 vss nmos_lvt l=20n nfin=1 ; 1 fin: pass gate
Ntd7p en7 b3 a7 vdd pmos_lvt l=20n nfin=1 ; 1 fin: pass gate
Nkd7 en7 b3n vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: pulls high while s is high
Npe7 enb7 en7 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nne7 enb7 en7 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nta9n a9 b3 l1 vss nmos_lvt l=20n nfin=1 ; 1 fin: pass gate
Nta9p a9 b3n l1 vdd pmos_lvt l=20n nfin=1 ; 1 fin: pass gate
Nka9 a9 b3n vss vss nmos_lvt l=20n nfin=1 ; 1 fin: pulls low while s is low
Ntd9n en9 h3n a9 vss nmos_lvt l=20n nfin=1 ; 1 fin: pass gate
Ntd9p en9 h3 a9 vdd pmos_lvt l=20n nfin=1 ; 1 fin: pass gate
Nkd9 en9 h3n vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: pulls high while s is high
Npe9 enb9 en9 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nne9 enb9 en9 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nta10n a10 b3 b1 vss nmos_lvt l=20n nfin=1 ; 1 fin: pass gate
Nta10p a10 b3n b1 vdd pmos_lvt l=20n nfin=1 ; 1 fin: pass gate
Nka10 a10 b3n vss vss nmos_lvt l=20n nfin=1 ; 1 fin: pulls low while s is low
Ntd10n en10 h3n a10 vss nmos_lvt l=20n nfin=1 ; 1 fin: pass gate
Ntd10p en10 h3 a10 vdd pmos_lvt l=20n nfin=1 ; 1 fin: pass gate
Nkd10 en10 h3n vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: pulls high while s is high
Npe10 enb10 en10 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nne10 enb10 en10 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nta11n a11 b3 l3 vss nmos_lvt l=20n nfin=1 ; 1 fin: pass gate
Nta11p a11 b3n l3 vdd pmos_lvt l=20n nfin=1 ; 1 fin: pass gate
Nka11 a11 b3n vss vss nmos_lvt l=20n nfin=1 ; 1 fin: pulls low while s is low
Ntd11n en11 h3n a11 vss nmos_lvt l=20n nfin=1 ; 1 fin: pass gate
Ntd11p en11 h3 a11 vdd pmos_lvt l=20n nfin=1 ; 1 fin: pass gate
Nkd11 en11 h3n vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: pulls high while s is high
Npe11 enb11 en11 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nne11 enb11 en11 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Ntd13n en13 h3 l1 vss nmos_lvt l=20n nfin=1 ; 1 fin: pass gate
Ntd13p en13 h3n l1 vdd pmos_lvt l=20n nfin=1 ; 1 fin: pass gate
Nkd13 en13 h3n vss vss nmos_lvt l=20n nfin=1 ; 1 fin: pulls low while s is low
Npe13 enb13 en13 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nne13 enb13 en13 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Ntd14n en14 h3 b1 vss nmos_lvt l=20n nfin=1 ; 1 fin: pass gate
Ntd14p en14 h3n b1 vdd pmos_lvt l=20n nfin=1 ; 1 fin: pass gate
Nkd14 en14 h3n vss vss nmos_lvt l=20n nfin=1 ; 1 fin: pulls low while s is low
Npe14 enb14 en14 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nne14 enb14 en14 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Ntd15n en15 h3 l3 vss nmos_lvt l=20n nfin=1 ; 1 fin: pass gate
Ntd15p en15 h3n l3 vdd pmos_lvt l=20n nfin=1 ; 1 fin: pass gate
Nkd15 en15 h3n vss vss nmos_lvt l=20n nfin=1 ; 1 fin: pulls low while s is low
Npe15 enb15 en15 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nne15 enb15 en15 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: logic inverter

* band DAC, 15 unary cells; with slow high each cell's gate ramps through Rramp and Cramp
Ncell1 itune g1 vss vss nmos_lvt l=40n nfin=11 ; 11 fins: 55 uA unit, one band step
Npass1 d1 en1 nbd vss nmos_lvt l=20n nfin=2 ; 2 fins: passes nbd
Noff1 d1 enb1 vss vss nmos_lvt l=20n nfin=2 ; 2 fins: holds the cell off
Nbyp1 g1 slowb d1 vss nmos_lvt l=20n nfin=2 ; 2 fins: shorts Rramp, about 1 ns with 0.1 pF
Rramp1 g1 d1 {100meg*rscale}
Cramp1 g1 vss {0.1p*cscale}
Ncell2 itune g2 vss vss nmos_lvt l=40n nfin=11 ; 11 fins: 55 uA unit, one band step
Npass2 d2 en2 nbd vss nmos_lvt l=20n nfin=2 ; 2 fins: passes nbd
Noff2 d2 enb2 vss vss nmos_lvt l=20n nfin=2 ; 2 fins: holds the cell off
Nbyp2 g2 slowb d2 vss nmos_lvt l=20n nfin=2 ; 2 fins: shorts Rramp, about 1 ns with 0.1 pF
Rramp2 g2 d2 {100meg*rscale}
Cramp2 g2 vss {0.1p*cscale}
Ncell3 itune g3 vss vss nmos_lvt l=40n nfin=11 ; 11 fins: 55 uA unit, one band step
Npass3 d3 en3 nbd vss nmos_lvt l=20n nfin=2 ; 2 fins: passes nbd
Noff3 d3 enb3 vss vss nmos_lvt l=20n nfin=2 ; 2 fins: holds the cell off
Nbyp3 g3 slowb d3 vss nmos_lvt l=20n nfin=2 ; 2 fins: shorts Rramp, about 1 ns with 0.1 pF
Rramp3 g3 d3 {100meg*rscale}
Cramp3 g3 vss {0.1p*cscale}
Ncell4 itune g4 vss vss nmos_lvt l=40n nfin=11 ; 11 fins: 55 uA unit, one band step
Npass4 d4 h1 nbd vss nmos_lvt l=20n nfin=2 ; 2 fins: passes nbd
Noff4 d4 h1n vss vss nmos_lvt l=20n nfin=2 ; 2 fins: holds the cell off
Nbyp4 g4 slowb d4 vss nmos_lvt l=20n nfin=2 ; 2 fins: shorts Rramp, about 1 ns with 0.1 pF
Rramp4 g4 d4 {100meg*rscale}
Cramp4 g4 vss {0.1p*cscale}
Ncell5 itune g5 vss vss nmos_lvt l=40n nfin=11 ; 11 fins: 55 uA unit, one band step
Npass5 d5 en5 nbd vss nmos_lvt l=20n nfin=2 ; 2 fins: passes nbd
Noff5 d5 enb5 vss vss nmos_lvt l=20n nfin=2 ; 2 fins: holds the cell off
Nbyp5 g5 slowb d5 vss nmos_lvt l=20n nfin=2 ; 2 fins: shorts Rramp, about 1 ns with 0.1 pF
Rramp5 g5 d5 {100meg*rscale}
Cramp5 g5 vss {0.1p*cscale}
Ncell6 itune g6 vss vss nmos_lvt l=40n nfin=11 ; 11 fins: 55 uA unit, one band step
Npass6 d6 en6 nbd vss nmos_lvt l=20n nfin=2 ; 2 fins: passes nbd
Noff6 d6 enb6 vss vss nmos_lvt l=20n nfin=2 ; 2 fins: holds the cell off
Nbyp6 g6 slowb d6 vss nmos_lvt l=20n nfin=2 ; 2 fins: shorts Rramp, about 1 ns with 0.1 pF
Rramp6 g6 d6 {100meg*rscale}
Cramp6 g6 vss {0.1p*cscale}
Ncell7 itune g7 vss vss nmos_lvt l=40n nfin=11 ; 11 fins: 55 uA unit, one band step
Npass7 d7 en7 nbd vss nmos_lvt l=20n nfin=2 ; 2 fins: passes nbd
Noff7 d7 enb7 vss vss nmos_lvt l=20n nfin=2 ; 2 fins: holds the cell off
Nbyp7 g7 slowb d7 vss nmos_lvt l=20n nfin=2 ; 2 fins: shorts Rramp, about 1 ns with 0.1 pF
Rramp7 g7 d7 {100meg*rscale}
Cramp7 g7 vss {0.1p*cscale}
Ncell8 itune g8 vss vss nmos_lvt l=40n nfin=11 ; 11 fins: 55 uA unit, one band step
Npass8 d8 b3 nbd vss nmos_lvt l=20n nfin=2 ; 2 fins: passes nbd
Noff8 d8 b3n vss vss nmos_lvt l=20n nfin=2 ; 2 fins: holds the cell off
Nbyp8 g8 slowb d8 vss nmos_lvt l=20n nfin=2 ; 2 fins: shorts Rramp, about 1 ns with 0.1 pF
Rramp8 g8 d8 {100meg*rscale}
Cramp8 g8 vss {0.1p*cscale}
Ncell9 itune g9 vss vss nmos_lvt l=40n nfin=11 ; 11 fins: 55 uA unit, one band step
Npass9 d9 en9 nbd vss nmos_lvt l=20n nfin=2 ; 2 fins: passes nbd
Noff9 d9 enb9 vss vss nmos_lvt l=20n nfin=2 ; 2 fins: holds the cell off
Nbyp9 g9 slowb d9 vss nmos_lvt l=20n nfin=2 ; 2 fins: shorts Rramp, about 1 ns with 0.1 pF
Rramp9 g9 d9 {100meg*rscale}
Cramp9 g9 vss {0.1p*cscale}
Ncell10 itune g10 vss vss nmos_lvt l=40n nfin=11 ; 11 fins: 55 uA unit, one band step
Npass10 d10 en10 nbd vss nmos_lvt l=20n nfin=2 ; 2 fins: passes nbd
Noff10 d10 enb10 vss vss nmos_lvt l=20n nfin=2 ; 2 fins: holds the cell off
Nbyp10 g10 slowb d10 vss nmos_lvt l=20n nfin=2 ; 2 fins: shorts Rramp, about 1 ns with 0.1 pF
Rramp10 g10 d10 {100meg*rscale}
Cramp10 g10 vss {0.1p*cscale}
Ncell11 itune g11 vss vss nmos_lvt l=40n nfin=11 ; 11 fins: 55 uA unit, one band step
Npass11 d11 en11 nbd vss nmos_lvt l=20n nfin=2 ; 2 fins: passes nbd
Noff11 d11 enb11 vss vss nmos_lvt l=20n nfin=2 ; 2 fins: holds the cell off
Nbyp11 g11 slowb d11 vss nmos_lvt l=20n nfin=2 ; 2 fins: shorts Rramp, about 1 ns with 0.1 pF
Rramp11 g11 d11 {100meg*rscale}
Cramp11 g11 vss {0.1p*cscale}
Ncell12 itune g12 vss vss nmos_lvt l=40n nfin=11 ; 11 fins: 55 uA unit, one band step
Npass12 d12 h3 nbd vss nmos_lvt l=20n nfin=2 ; 2 fins: passes nbd
Noff12 d12 h3n vss vss nmos_lvt l=20n nfin=2 ; 2 fins: holds the cell off
Nbyp12 g12 slowb d12 vss nmos_lvt l=20n nfin=2 ; 2 fins: shorts Rramp, about 1 ns with 0.1 pF
Rramp12 g12 d12 {100meg*rscale}
Cramp12 g12 vss {0.1p*cscale}
Ncell13 itune g13 vss vss nmos_lvt l=40n nfin=11 ; 11 fins: 55 uA unit, one band step
Npass13 d13 en13 nbd vss nmos_lvt l=20n nfin=2 ; 2 fins: passes nbd
Noff13 d13 enb13 vss vss nmos_lvt l=20n nfin=2 ; 2 fins: holds the cell off
Nbyp13 g13 slowb d13 vss nmos_lvt l=20n nfin=2 ; 2 fins: shorts Rramp, about 1 ns with 0.1 pF
Rramp13 g13 d13 {100meg*rscale}
Cramp13 g13 vss {0.1p*cscale}
Ncell14 itune g14 vss vss nmos_lvt l=40n nfin=11 ; 11 fins: 55 uA unit, one band step
Npass14 d14 en14 nbd vss nmos_lvt l=20n nfin=2 ; 2 fins: passes nbd
Noff14 d14 enb14 vss vss nmos_lvt l=20n nfin=2 ; 2 fins: holds the cell off
Nbyp14 g14 slowb d14 vss nmos_lvt l=20n nfin=2 ; 2 fins: shorts Rramp, about 1 ns with 0.1 pF
Rramp14 g14 d14 {100meg*rscale}
Cramp14 g14 vss {0.1p*cscale}
Ncell15 itune g15 vss vss nmos_lvt l=40n nfin=11 ; 11 fins: 55 uA unit, one band step
Npass15 d15 en15 nbd vss nmos_lvt l=20n nfin=2 ; 2 fins: passes nbd
Noff15 d15 enb15 vss vss nmos_lvt l=20n nfin=2 ; 2 fins: holds the cell off
Nbyp15 g15 slowb d15 vss nmos_lvt l=20n nfin=2 ; 2 fins: shorts Rramp, about 1 ns with 0.1 pF
Rramp15 g15 d15 {100meg*rscale}
Cramp15 g15 vss {0.1p*cscale}

* wire loads
Cw_a10 a10 vss {cwire*cscale}
Cw_a11 a11 vss {cwire*cscale}
Cw_a5 a5 vss {cwire*cscale}
Cw_a6 a6 vss {cwire*cscale}
Cw_a7 a7 vss {cwire*cscale}
Cw_a9 a9 vss {cwire*cscale}
Cw_b0n b0n vss {cwire*cscale}
Cw_b1n b1n vss {cwire*cscale}
Cw_b2n b2n vss {cwire*cscale}
Cw_b3n b3n vss {cwire*cscale}
Cw_d1 d1 vss {cwire*cscale}
Cw_d10 d10 vss {cwire*cscale}
Cw_d11 d11 vss {cwire*cscale}
Cw_d12 d12 vss {cwire*cscale}
Cw_d13 d13 vss {cwire*cscale}
Cw_d14 d14 vss {cwire*cscale}
Cw_d15 d15 vss {cwire*cscale}
Cw_d2 d2 vss {cwire*cscale}
Cw_d3 d3 vss {cwire*cscale}
Cw_d4 d4 vss {cwire*cscale}
Cw_d5 d5 vss {cwire*cscale}
Cw_d6 d6 vss {cwire*cscale}
Cw_d7 d7 vss {cwire*cscale}
Cw_d8 d8 vss {cwire*cscale}
Cw_d9 d9 vss {cwire*cscale}
Cw_en1 en1 vss {cwire*cscale}
Cw_en10 en10 vss {cwire*cscale}
Cw_en11 en11 vss {cwire*cscale}
Cw_en13 en13 vss {cwire*cscale}
Cw_en14 en14 vss {cwire*cscale}
Cw_en15 en15 vss {cwire*cscale}
Cw_en2 en2 vss {cwire*cscale}
Cw_en3 en3 vss {cwire*cscale}
Cw_en5 en5 vss {cwire*cscale}
Cw_en6 en6 vss {cwire*cscale}
Cw_en7 en7 vss {cwire*cscale}
Cw_en9 en9 vss {cwire*cscale}
Cw_enb1 enb1 vss {cwire*cscale}
Cw_enb10 enb10 vss {cwire*cscale}
Cw_enb11 enb11 vss {cwire*cscale}
Cw_enb13 enb13 vss {cwire*cscale}
Cw_enb14 enb14 vss {cwire*cscale}
Cw_enb15 enb15 vss {cwire*cscale}
Cw_enb2 enb2 vss {cwire*cscale}
Cw_enb3 enb3 vss {cwire*cscale}
Cw_enb5 enb5 vss {cwire*cscale}
Cw_enb6 enb6 vss {cwire*cscale}
Cw_enb7 enb7 vss {cwire*cscale}
Cw_enb9 enb9 vss {cwire*cscale}
Cw_g1 g1 vss {cwire*cscale}
Cw_g10 g10 vss {cwire*cscale}
Cw_g11 g11 vss {cwire*cscale}
Cw_g12 g12 vss {cwire*cscale}
Cw_g13 g13 vss {cwire*cscale}
Cw_g14 g14 vss {cwire*cscale}
Cw_g15 g15 vss {cwire*cscale}
Cw_g2 g2 vss {cwire*cscale}
Cw_g3 g3 vss {cwire*cscale}
Cw_g4 g4 vss {cwire*cscale}
Cw_g5 g5 vss {cwire*cscale}
Cw_g6 g6 vss {cwire*cscale}
Cw_g7 g7 vss {cwire*cscale}
Cw_g8 g8 vss {cwire*cscale}
Cw_g9 g9 vss {cwire*cscale}
Cw_h1 h1 vss {cwire*cscale}
Cw_h1n h1n vss {cwire*cscale}
Cw_h3 h3 vss {cwire*cscale}
Cw_h3n h3n vss {cwire*cscale}
Cw_itune itune vss {cwire*cscale}
Cw_l1 l1 vss {cwire*cscale}
Cw_l1n l1n vss {cwire*cscale}
Cw_l3 l3 vss {cwire*cscale}
Cw_l3n l3n vss {cwire*cscale}
Cw_nbd nbd vss {cwire*cscale}
Cw_nbr nbr vss {cwire*cscale}
Cw_nlra1 nlra1 vss {cwire*cscale}
Cw_nlra2 nlra2 vss {cwire*cscale}
Cw_nlra3 nlra3 vss {cwire*cscale}
Cw_nlra4 nlra4 vss {cwire*cscale}
Cw_nlrb1 nlrb1 vss {cwire*cscale}
Cw_nlrb2 nlrb2 vss {cwire*cscale}
Cw_nlrb3 nlrb3 vss {cwire*cscale}
Cw_nlrb4 nlrb4 vss {cwire*cscale}
Cw_ntra1 ntra1 vss {cwire*cscale}
Cw_ntra2 ntra2 vss {cwire*cscale}
Cw_ntra3 ntra3 vss {cwire*cscale}
Cw_ntra4 ntra4 vss {cwire*cscale}
Cw_ntrb1 ntrb1 vss {cwire*cscale}
Cw_ntrb2 ntrb2 vss {cwire*cscale}
Cw_ntrb3 ntrb3 vss {cwire*cscale}
Cw_ntrb4 ntrb4 vss {cwire*cscale}
Cw_on on vss {cwire*cscale}
Cw_op op vss {cwire*cscale}
Cw_plra1 plra1 vss {cwire*cscale}
Cw_plra2 plra2 vss {cwire*cscale}
Cw_plra3 plra3 vss {cwire*cscale}
Cw_plra4 plra4 vss {cwire*cscale}
Cw_plrb1 plrb1 vss {cwire*cscale}
Cw_plrb2 plrb2 vss {cwire*cscale}
Cw_plrb3 plrb3 vss {cwire*cscale}
Cw_plrb4 plrb4 vss {cwire*cscale}
Cw_ptra1 ptra1 vss {cwire*cscale}
Cw_ptra2 ptra2 vss {cwire*cscale}
Cw_ptra3 ptra3 vss {cwire*cscale}
Cw_ptra4 ptra4 vss {cwire*cscale}
Cw_ptrb1 ptrb1 vss {cwire*cscale}
Cw_ptrb2 ptrb2 vss {cwire*cscale}
Cw_ptrb3 ptrb3 vss {cwire*cscale}
Cw_ptrb4 ptrb4 vss {cwire*cscale}
Cw_qp qp vss {cwire*cscale}
Cw_ra1 ra1 vss {cwire*cscale}
Cw_ra2 ra2 vss {cwire*cscale}
Cw_ra3 ra3 vss {cwire*cscale}
Cw_ra4 ra4 vss {cwire*cscale}
Cw_rb1 rb1 vss {cwire*cscale}
Cw_rb2 rb2 vss {cwire*cscale}
Cw_rb3 rb3 vss {cwire*cscale}
Cw_rb4 rb4 vss {cwire*cscale}
Cw_slowb slowb vss {cwire*cscale}
Cw_stn stn vss {cwire*cscale}
Cw_stp stp vss {cwire*cscale}
Cw_xra xra vss {cwire*cscale}
Cw_xrb xrb vss {cwire*cscale}
.ends vco
