* vco: four-stage pseudo-differential current-starved ring with a 15-cell unary band DAC
.subckt vco vdd vss nbf itune b0 b1 b2 b3 slow op on

* header (itune): every cell, the base and vtoi sink from it, and the ring mirrors it 1:8
Nhd itune itune vdd vdd pmos_lvt l=40n nfin=96 ; 96 fins: 8x the ring sources, so a 10 uA cell moves each stage by 1.25 uA
Nbase itune nbf vss vss nmos_lvt l=40n nfin=30 ; 30 fins: 150 uA base current puts band 0 at the bottom of the range
Ncp nbr itune vdd vdd pmos_lvt l=40n nfin=12 ; 12 fins: one stage's current into the nmos side
Ncn nbr nbr vss vss nmos_lvt l=40n nfin=12 ; 12 fins: diode for the nmos sources

* ring
Nspra1 ptra1 itune vdd vdd pmos_lvt l=40n nfin=12 ; 12 fins: starving source stays saturated at the top band, l=40n for flicker
Nsnra1 ntra1 nbr vss vss nmos_lvt l=40n nfin=12 ; 12 fins: starving source, l=40n for flicker
Nmpra1 ra1 rb4 ptra1 vdd pmos_lvt l=20n nfin=4 ; 4 fins: l=20n switch keeps its delay small beside the current-limited ramp
Nmnra1 ra1 rb4 ntra1 vss nmos_lvt l=20n nfin=4 ; 4 fins: l=20n switch
Nxpra1 ra1 rb1 ptra1 vdd pmos_lvt l=20n nfin=2 ; 2 fins: cross-coupling at half the main switch
Nxnra1 ra1 rb1 ntra1 vss nmos_lvt l=20n nfin=2 ; 2 fins: cross-coupling
Nspra2 ptra2 itune vdd vdd pmos_lvt l=40n nfin=12 ; 12 fins: starving source stays saturated at the top band, l=40n for flicker
Nsnra2 ntra2 nbr vss vss nmos_lvt l=40n nfin=12 ; 12 fins: starving source, l=40n for flicker
Nmpra2 ra2 ra1 ptra2 vdd pmos_lvt l=20n nfin=4 ; 4 fins: l=20n switch keeps its delay small beside the current-limited ramp
Nmnra2 ra2 ra1 ntra2 vss nmos_lvt l=20n nfin=4 ; 4 fins: l=20n switch
Nxpra2 ra2 rb2 ptra2 vdd pmos_lvt l=20n nfin=2 ; 2 fins: cross-coupling at half the main switch
Nxnra2 ra2 rb2 ntra2 vss nmos_lvt l=20n nfin=2 ; 2 fins: cross-coupling
Nspra3 ptra3 itune vdd vdd pmos_lvt l=40n nfin=12 ; 12 fins: starving source stays saturated at the top band, l=40n for flicker
Nsnra3 ntra3 nbr vss vss nmos_lvt l=40n nfin=12 ; 12 fins: starving source, l=40n for flicker
Nmpra3 ra3 ra2 ptra3 vdd pmos_lvt l=20n nfin=4 ; 4 fins: l=20n switch keeps its delay small beside the current-limited ramp
Nmnra3 ra3 ra2 ntra3 vss nmos_lvt l=20n nfin=4 ; 4 fins: l=20n switch
Nxpra3 ra3 rb3 ptra3 vdd pmos_lvt l=20n nfin=2 ; 2 fins: cross-coupling at half the main switch
Nxnra3 ra3 rb3 ntra3 vss nmos_lvt l=20n nfin=2 ; 2 fins: cross-coupling
Nspra4 ptra4 itune vdd vdd pmos_lvt l=40n nfin=12 ; 12 fins: starving source stays saturated at the top band, l=40n for flicker
Nsnra4 ntra4 nbr vss vss nmos_lvt l=40n nfin=12 ; 12 fins: starving source, l=40n for flicker
Nmpra4 ra4 ra3 ptra4 vdd pmos_lvt l=20n nfin=4 ; 4 fins: l=20n switch keeps its delay small beside the current-limited ramp
Nmnra4 ra4 ra3 ntra4 vss nmos_lvt l=20n nfin=4 ; 4 fins: l=20n switch
Nxpra4 ra4 rb4 ptra4 vdd pmos_lvt l=20n nfin=2 ; 2 fins: cross-coupling at half the main switch
Nxnra4 ra4 rb4 ntra4 vss nmos_lvt l=20n nfin=2 ; 2 fins: cross-coupling
Nsprb1 ptrb1 itune vdd vdd pmos_lvt l=40n nfin=12 ; 12 fins: starving source stays saturated at the top band, l=40n for flicker
Nsnrb1 ntrb1 nbr vss vss nmos_lvt l=40n nfin=12 ; 12 fins: starving source, l=40n for flicker
Nmprb1 rb1 ra4 ptrb1 vdd pmos_lvt l=20n nfin=4 ; 4 fins: l=20n switch keeps its delay small beside the current-limited ramp
Nmnrb1 rb1 ra4 ntrb1 vss nmos_lvt l=20n nfin=4 ; 4 fins: l=20n switch
Nxprb1 rb1 ra1 ptrb1 vdd pmos_lvt l=20n nfin=2 ; 2 fins: cross-coupling at half the main switch
Nxnrb1 rb1 ra1 ntrb1 vss nmos_lvt l=20n nfin=2 ; 2 fins: cross-coupling
Nsprb2 ptrb2 itune vdd vdd pmos_lvt l=40n nfin=12 ; 12 fins: starving source stays saturated at the top band, l=40n for flicker
Nsnrb2 ntrb2 nbr vss vss nmos_lvt l=40n nfin=12 ; 12 fins: starving source, l=40n for flicker
Nmprb2 rb2 rb1 ptrb2 vdd pmos_lvt l=20n nfin=4 ; 4 fins: l=20n switch keeps its delay small beside the current-limited ramp
Nmnrb2 rb2 rb1 ntrb2 vss nmos_lvt l=20n nfin=4 ; 4 fins: l=20n switch
Nxprb2 rb2 ra2 ptrb2 vdd pmos_lvt l=20n nfin=2 ; 2 fins: cross-coupling at half the main switch
Nxnrb2 rb2 ra2 ntrb2 vss nmos_lvt l=20n nfin=2 ; 2 fins: cross-coupling
Nsprb3 ptrb3 itune vdd vdd pmos_lvt l=40n nfin=12 ; 12 fins: starving source stays saturated at the top band, l=40n for flicker
Nsnrb3 ntrb3 nbr vss vss nmos_lvt l=40n nfin=12 ; 12 fins: starving source, l=40n for flicker
Nmprb3 rb3 rb2 ptrb3 vdd pmos_lvt l=20n nfin=4 ; 4 fins: l=20n switch keeps its delay small beside the current-limited ramp
Nmnrb3 rb3 rb2 ntrb3 vss nmos_lvt l=20n nfin=4 ; 4 fins: l=20n switch
Nxprb3 rb3 ra3 ptrb3 vdd pmos_lvt l=20n nfin=2 ; 2 fins: cross-coupling at half the main switch
Nxnrb3 rb3 ra3 ntrb3 vss nmos_lvt l=20n nfin=2 ; 2 fins: cross-coupling
Nsprb4 ptrb4 itune vdd vdd pmos_lvt l=40n nfin=12 ; 12 fins: starving source stays saturated at the top band, l=40n for flicker
Nsnrb4 ntrb4 nbr vss vss nmos_lvt l=40n nfin=12 ; 12 fins: starving source, l=40n for flicker
Nmprb4 rb4 rb3 ptrb4 vdd pmos_lvt l=20n nfin=4 ; 4 fins: l=20n switch keeps its delay small beside the current-limited ramp
Nmnrb4 rb4 rb3 ntrb4 vss nmos_lvt l=20n nfin=4 ; 4 fins: l=20n switch
Nxprb4 rb4 ra4 ptrb4 vdd pmos_lvt l=20n nfin=2 ; 2 fins: cross-coupling at half the main switch
Nxnrb4 rb4 ra4 ntrb4 vss nmos_lvt l=20n nfin=2 ; 2 fins: cross-coupling

* output buffers
Npo1ra xra ra4 vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: first buffer, light load on the ring
Nno1ra xra ra4 vss vss nmos_lvt l=20n nfin=2 ; 2 fins: first buffer, light load on the ring
Npo2ra op xra vdd vdd pmos_lvt l=20n nfin=4 ; 4 fins: drives two injection gates at 10-20 ps edges
Nno2ra op xra vss vss nmos_lvt l=20n nfin=4 ; 4 fins: drives two injection gates at 10-20 ps edges
Npo1rb xrb rb4 vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: first buffer, light load on the ring
Nno1rb xrb rb4 vss vss nmos_lvt l=20n nfin=2 ; 2 fins: first buffer, light load on the ring
Npo2rb on xrb vdd vdd pmos_lvt l=20n nfin=4 ; 4 fins: drives two injection gates at 10-20 ps edges
Nno2rb on xrb vss vss nmos_lvt l=20n nfin=4 ; 4 fins: drives two injection gates at 10-20 ps edges

* local copy of nbf that charges the ramp capacitors, so cell switching never disturbs nbf
Nq1 qp nbf vss vss nmos_lvt l=40n nfin=2 ; 2 fins: 10 uA copy of nbf
Nq2 qp qp vdd vdd pmos_lvt l=40n nfin=2 ; 2 fins: pmos diode
Nq3 nbd qp vdd vdd pmos_lvt l=40n nfin=8 ; 8 fins: 40 uA into the nbd diode
Nq4 nbd nbd vss vss nmos_lvt l=40n nfin=8 ; 8 fins: nbd diode at the density of nb, low impedance for the ramp capacitors

* band decoder
Npsl slowb slow vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nnsl slowb slow vss vss nmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nphnora hnorm b3 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: decoder NOR
Nphnorb h1b b2 hnorm vdd pmos_lvt l=20n nfin=1 ; 1 fin: decoder NOR
Nnhnora h1b b3 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: decoder NOR
Nnhnorb h1b b2 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: decoder NOR
Nphi1 h1 h1b vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nnhi1 h1 h1b vss vss nmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nphi2 h2b b3 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nnhi2 h2b b3 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nphnanda h3b b3 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: decoder NAND
Nphnandb h3b b2 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: decoder NAND
Nnhnanda h3b b3 hnandm vss nmos_lvt l=20n nfin=1 ; 1 fin: decoder NAND
Nnhnandb hnandm b2 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: decoder NAND
Nphi3 h3 h3b vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nnhi3 h3 h3b vss vss nmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nplnora lnorm b1 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: decoder NOR
Nplnorb l1b b0 lnorm vdd pmos_lvt l=20n nfin=1 ; 1 fin: decoder NOR
Nnlnora l1b b1 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: decoder NOR
Nnlnorb l1b b0 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: decoder NOR
Npli1 l1 l1b vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nnli1 l1 l1b vss vss nmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Npli2 l2b b1 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nnli2 l2b b1 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nplnanda l3b b1 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: decoder NAND
Nplnandb l3b b0 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: decoder NAND
Nnlnanda l3b b1 lnandm vss nmos_lvt l=20n nfin=1 ; 1 fin: decoder NAND
Nnlnandb lnandm b0 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: decoder NAND
Npli3 l3 l3b vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nnli3 l3 l3b vss vss nmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Npd1a d1m h1 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: decoder NOR
Npd1b enb1 l1 d1m vdd pmos_lvt l=20n nfin=1 ; 1 fin: decoder NOR
Nnd1a enb1 h1 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: decoder NOR
Nnd1b enb1 l1 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: decoder NOR
Npe1 en1 enb1 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nne1 en1 enb1 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Npd2a d2m h1 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: decoder NOR
Npd2b enb2 b1 d2m vdd pmos_lvt l=20n nfin=1 ; 1 fin: decoder NOR
Nnd2a enb2 h1 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: decoder NOR
Nnd2b enb2 b1 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: decoder NOR
Npe2 en2 enb2 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nne2 en2 enb2 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Npd3a d3m h1 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: decoder NOR
Npd3b enb3 l3 d3m vdd pmos_lvt l=20n nfin=1 ; 1 fin: decoder NOR
Nnd3a enb3 h1 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: decoder NOR
Nnd3b enb3 l3 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: decoder NOR
Npe3 en3 enb3 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nne3 en3 enb3 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Npd5a d5p b3 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: decoder AOI21
Npd5b enb5 h1 d5p vdd pmos_lvt l=20n nfin=1 ; 1 fin: decoder AOI21
Npd5c enb5 l1 d5p vdd pmos_lvt l=20n nfin=1 ; 1 fin: decoder AOI21
Nnd5a enb5 b3 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: decoder AOI21
Nnd5b enb5 h1 d5n vss nmos_lvt l=20n nfin=1 ; 1 fin: decoder AOI21
Nnd5c d5n l1 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: decoder AOI21
Npe5 en5 enb5 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nne5 en5 enb5 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Npd6a d6p b3 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: decoder AOI21
Npd6b enb6 h1 d6p vdd pmos_lvt l=20n nfin=1 ; 1 fin: decoder AOI21
Npd6c enb6 b1 d6p vdd pmos_lvt l=20n nfin=1 ; 1 fin: decoder AOI21
Nnd6a enb6 b3 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: decoder AOI21
Nnd6b enb6 h1 d6n vss nmos_lvt l=20n nfin=1 ; 1 fin: decoder AOI21
Nnd6c d6n b1 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: decoder AOI21
Npe6 en6 enb6 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nne6 en6 enb6 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Npd7a d7p b3 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: decoder AOI21
Npd7b enb7 h1 d7p vdd pmos_lvt l=20n nfin=1 ; 1 fin: decoder AOI21
Npd7c enb7 l3 d7p vdd pmos_lvt l=20n nfin=1 ; 1 fin: decoder AOI21
Nnd7a enb7 b3 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: decoder AOI21
Nnd7b enb7 h1 d7n vss nmos_lvt l=20n nfin=1 ; 1 fin: decoder AOI21
Nnd7c d7n l3 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: decoder AOI21
Npe7 en7 enb7 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nne7 en7 enb7 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Npd9a d9p h3 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: decoder AOI21
Npd9b enb9 b3 d9p vdd pmos_lvt l=20n nfin=1 ; 1 fin: decoder AOI21
Npd9c enb9 l1 d9p vdd pmos_lvt l=20n nfin=1 ; 1 fin: decoder AOI21
Nnd9a enb9 h3 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: decoder AOI21
Nnd9b enb9 b3 d9n vss nmos_lvt l=20n nfin=1 ; 1 fin: decoder AOI21
Nnd9c d9n l1 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: decoder AOI21
Npe9 en9 enb9 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nne9 en9 enb9 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Npd10a d10p h3 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: decoder AOI21
Npd10b enb10 b3 d10p vdd pmos_lvt l=20n nfin=1 ; 1 fin: decoder AOI21
Npd10c enb10 b1 d10p vdd pmos_lvt l=20n nfin=1 ; 1 fin: decoder AOI21
Nnd10a enb10 h3 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: decoder AOI21
Nnd10b enb10 b3 d10n vss nmos_lvt l=20n nfin=1 ; 1 fin: decoder AOI21
Nnd10c d10n b1 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: decoder AOI21
Npe10 en10 enb10 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nne10 en10 enb10 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Npd11a d11p h3 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: decoder AOI21
Npd11b enb11 b3 d11p vdd pmos_lvt l=20n nfin=1 ; 1 fin: decoder AOI21
Npd11c enb11 l3 d11p vdd pmos_lvt l=20n nfin=1 ; 1 fin: decoder AOI21
Nnd11a enb11 h3 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: decoder AOI21
Nnd11b enb11 b3 d11n vss nmos_lvt l=20n nfin=1 ; 1 fin: decoder AOI21
Nnd11c d11n l3 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: decoder AOI21
Npe11 en11 enb11 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nne11 en11 enb11 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Npd13a enb13 h3 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: decoder NAND
Npd13b enb13 l1 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: decoder NAND
Nnd13a enb13 h3 d13m vss nmos_lvt l=20n nfin=1 ; 1 fin: decoder NAND
Nnd13b d13m l1 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: decoder NAND
Npe13 en13 enb13 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nne13 en13 enb13 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Npd14a enb14 h3 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: decoder NAND
Npd14b enb14 b1 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: decoder NAND
Nnd14a enb14 h3 d14m vss nmos_lvt l=20n nfin=1 ; 1 fin: decoder NAND
Nnd14b d14m b1 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: decoder NAND
Npe14 en14 enb14 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nne14 en14 enb14 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Npd15a enb15 h3 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: decoder NAND
Npd15b enb15 l3 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: decoder NAND
Nnd15a enb15 h3 d15m vss nmos_lvt l=20n nfin=1 ; 1 fin: decoder NAND
Nnd15b d15m l3 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: decoder NAND
Npe15 en15 enb15 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: logic inverter
Nne15 en15 enb15 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: logic inverter

* band DAC, 15 unary cells; with slow high each cell's gate ramps through Rramp and Cramp
Ncell1 itune g1 vss vss nmos_lvt l=40n nfin=2 ; 2 fins: 10 uA unit, 1.25 uA a stage
Npass1 d1 en1 nbd vss nmos_lvt l=20n nfin=2 ; 2 fins: passes nbd
Noff1 d1 enb1 vss vss nmos_lvt l=20n nfin=2 ; 2 fins: holds the cell off
Nbyp1 g1 slowb d1 vss nmos_lvt l=20n nfin=2 ; 2 fins: shorts Rramp, about 1 ns with 0.1 pF
Rramp1 g1 d1 {100meg*rscale}
Cramp1 g1 vss {0.1p*cscale}
Ncell2 itune g2 vss vss nmos_lvt l=40n nfin=2 ; 2 fins: 10 uA unit, 1.25 uA a stage
Npass2 d2 en2 nbd vss nmos_lvt l=20n nfin=2 ; 2 fins: passes nbd
Noff2 d2 enb2 vss vss nmos_lvt l=20n nfin=2 ; 2 fins: holds the cell off
Nbyp2 g2 slowb d2 vss nmos_lvt l=20n nfin=2 ; 2 fins: shorts Rramp, about 1 ns with 0.1 pF
Rramp2 g2 d2 {100meg*rscale}
Cramp2 g2 vss {0.1p*cscale}
Ncell3 itune g3 vss vss nmos_lvt l=40n nfin=2 ; 2 fins: 10 uA unit, 1.25 uA a stage
Npass3 d3 en3 nbd vss nmos_lvt l=20n nfin=2 ; 2 fins: passes nbd
Noff3 d3 enb3 vss vss nmos_lvt l=20n nfin=2 ; 2 fins: holds the cell off
Nbyp3 g3 slowb d3 vss nmos_lvt l=20n nfin=2 ; 2 fins: shorts Rramp, about 1 ns with 0.1 pF
Rramp3 g3 d3 {100meg*rscale}
Cramp3 g3 vss {0.1p*cscale}
Ncell4 itune g4 vss vss nmos_lvt l=40n nfin=2 ; 2 fins: 10 uA unit, 1.25 uA a stage
Npass4 d4 h1 nbd vss nmos_lvt l=20n nfin=2 ; 2 fins: passes nbd
Noff4 d4 h1b vss vss nmos_lvt l=20n nfin=2 ; 2 fins: holds the cell off
Nbyp4 g4 slowb d4 vss nmos_lvt l=20n nfin=2 ; 2 fins: shorts Rramp, about 1 ns with 0.1 pF
Rramp4 g4 d4 {100meg*rscale}
Cramp4 g4 vss {0.1p*cscale}
Ncell5 itune g5 vss vss nmos_lvt l=40n nfin=2 ; 2 fins: 10 uA unit, 1.25 uA a stage
Npass5 d5 en5 nbd vss nmos_lvt l=20n nfin=2 ; 2 fins: passes nbd
Noff5 d5 enb5 vss vss nmos_lvt l=20n nfin=2 ; 2 fins: holds the cell off
Nbyp5 g5 slowb d5 vss nmos_lvt l=20n nfin=2 ; 2 fins: shorts Rramp, about 1 ns with 0.1 pF
Rramp5 g5 d5 {100meg*rscale}
Cramp5 g5 vss {0.1p*cscale}
Ncell6 itune g6 vss vss nmos_lvt l=40n nfin=2 ; 2 fins: 10 uA unit, 1.25 uA a stage
Npass6 d6 en6 nbd vss nmos_lvt l=20n nfin=2 ; 2 fins: passes nbd
Noff6 d6 enb6 vss vss nmos_lvt l=20n nfin=2 ; 2 fins: holds the cell off
Nbyp6 g6 slowb d6 vss nmos_lvt l=20n nfin=2 ; 2 fins: shorts Rramp, about 1 ns with 0.1 pF
Rramp6 g6 d6 {100meg*rscale}
Cramp6 g6 vss {0.1p*cscale}
Ncell7 itune g7 vss vss nmos_lvt l=40n nfin=2 ; 2 fins: 10 uA unit, 1.25 uA a stage
Npass7 d7 en7 nbd vss nmos_lvt l=20n nfin=2 ; 2 fins: passes nbd
Noff7 d7 enb7 vss vss nmos_lvt l=20n nfin=2 ; 2 fins: holds the cell off
Nbyp7 g7 slowb d7 vss nmos_lvt l=20n nfin=2 ; 2 fins: shorts Rramp, about 1 ns with 0.1 pF
Rramp7 g7 d7 {100meg*rscale}
Cramp7 g7 vss {0.1p*cscale}
Ncell8 itune g8 vss vss nmos_lvt l=40n nfin=2 ; 2 fins: 10 uA unit, 1.25 uA a stage
Npass8 d8 b3 nbd vss nmos_lvt l=20n nfin=2 ; 2 fins: passes nbd
Noff8 d8 h2b vss vss nmos_lvt l=20n nfin=2 ; 2 fins: holds the cell off
Nbyp8 g8 slowb d8 vss nmos_lvt l=20n nfin=2 ; 2 fins: shorts Rramp, about 1 ns with 0.1 pF
Rramp8 g8 d8 {100meg*rscale}
Cramp8 g8 vss {0.1p*cscale}
Ncell9 itune g9 vss vss nmos_lvt l=40n nfin=2 ; 2 fins: 10 uA unit, 1.25 uA a stage
Npass9 d9 en9 nbd vss nmos_lvt l=20n nfin=2 ; 2 fins: passes nbd
Noff9 d9 enb9 vss vss nmos_lvt l=20n nfin=2 ; 2 fins: holds the cell off
Nbyp9 g9 slowb d9 vss nmos_lvt l=20n nfin=2 ; 2 fins: shorts Rramp, about 1 ns with 0.1 pF
Rramp9 g9 d9 {100meg*rscale}
Cramp9 g9 vss {0.1p*cscale}
Ncell10 itune g10 vss vss nmos_lvt l=40n nfin=2 ; 2 fins: 10 uA unit, 1.25 uA a stage
Npass10 d10 en10 nbd vss nmos_lvt l=20n nfin=2 ; 2 fins: passes nbd
Noff10 d10 enb10 vss vss nmos_lvt l=20n nfin=2 ; 2 fins: holds the cell off
Nbyp10 g10 slowb d10 vss nmos_lvt l=20n nfin=2 ; 2 fins: shorts Rramp, about 1 ns with 0.1 pF
Rramp10 g10 d10 {100meg*rscale}
Cramp10 g10 vss {0.1p*cscale}
Ncell11 itune g11 vss vss nmos_lvt l=40n nfin=2 ; 2 fins: 10 uA unit, 1.25 uA a stage
Npass11 d11 en11 nbd vss nmos_lvt l=20n nfin=2 ; 2 fins: passes nbd
Noff11 d11 enb11 vss vss nmos_lvt l=20n nfin=2 ; 2 fins: holds the cell off
Nbyp11 g11 slowb d11 vss nmos_lvt l=20n nfin=2 ; 2 fins: shorts Rramp, about 1 ns with 0.1 pF
Rramp11 g11 d11 {100meg*rscale}
Cramp11 g11 vss {0.1p*cscale}
Ncell12 itune g12 vss vss nmos_lvt l=40n nfin=2 ; 2 fins: 10 uA unit, 1.25 uA a stage
Npass12 d12 h3 nbd vss nmos_lvt l=20n nfin=2 ; 2 fins: passes nbd
Noff12 d12 h3b vss vss nmos_lvt l=20n nfin=2 ; 2 fins: holds the cell off
Nbyp12 g12 slowb d12 vss nmos_lvt l=20n nfin=2 ; 2 fins: shorts Rramp, about 1 ns with 0.1 pF
Rramp12 g12 d12 {100meg*rscale}
Cramp12 g12 vss {0.1p*cscale}
Ncell13 itune g13 vss vss nmos_lvt l=40n nfin=2 ; 2 fins: 10 uA unit, 1.25 uA a stage
Npass13 d13 en13 nbd vss nmos_lvt l=20n nfin=2 ; 2 fins: passes nbd
Noff13 d13 enb13 vss vss nmos_lvt l=20n nfin=2 ; 2 fins: holds the cell off
Nbyp13 g13 slowb d13 vss nmos_lvt l=20n nfin=2 ; 2 fins: shorts Rramp, about 1 ns with 0.1 pF
Rramp13 g13 d13 {100meg*rscale}
Cramp13 g13 vss {0.1p*cscale}
Ncell14 itune g14 vss vss nmos_lvt l=40n nfin=2 ; 2 fins: 10 uA unit, 1.25 uA a stage
Npass14 d14 en14 nbd vss nmos_lvt l=20n nfin=2 ; 2 fins: passes nbd
Noff14 d14 enb14 vss vss nmos_lvt l=20n nfin=2 ; 2 fins: holds the cell off
Nbyp14 g14 slowb d14 vss nmos_lvt l=20n nfin=2 ; 2 fins: shorts Rramp, about 1 ns with 0.1 pF
Rramp14 g14 d14 {100meg*rscale}
Cramp14 g14 vss {0.1p*cscale}
Ncell15 itune g15 vss vss nmos_lvt l=40n nfin=2 ; 2 fins: 10 uA unit, 1.25 uA a stage
Npass15 d15 en15 nbd vss nmos_lvt l=20n nfin=2 ; 2 fins: passes nbd
Noff15 d15 enb15 vss vss nmos_lvt l=20n nfin=2 ; 2 fins: holds the cell off
Nbyp15 g15 slowb d15 vss nmos_lvt l=20n nfin=2 ; 2 fins: shorts Rramp, about 1 ns with 0.1 pF
Rramp15 g15 d15 {100meg*rscale}
Cramp15 g15 vss {0.1p*cscale}

* wire loads
Cw_d1 d1 vss {cwire*cscale}
Cw_d10 d10 vss {cwire*cscale}
Cw_d10n d10n vss {cwire*cscale}
Cw_d10p d10p vss {cwire*cscale}
Cw_d11 d11 vss {cwire*cscale}
Cw_d11n d11n vss {cwire*cscale}
Cw_d11p d11p vss {cwire*cscale}
Cw_d12 d12 vss {cwire*cscale}
Cw_d13 d13 vss {cwire*cscale}
Cw_d13m d13m vss {cwire*cscale}
Cw_d14 d14 vss {cwire*cscale}
Cw_d14m d14m vss {cwire*cscale}
Cw_d15 d15 vss {cwire*cscale}
Cw_d15m d15m vss {cwire*cscale}
Cw_d1m d1m vss {cwire*cscale}
Cw_d2 d2 vss {cwire*cscale}
Cw_d2m d2m vss {cwire*cscale}
Cw_d3 d3 vss {cwire*cscale}
Cw_d3m d3m vss {cwire*cscale}
Cw_d4 d4 vss {cwire*cscale}
Cw_d5 d5 vss {cwire*cscale}
Cw_d5n d5n vss {cwire*cscale}
Cw_d5p d5p vss {cwire*cscale}
Cw_d6 d6 vss {cwire*cscale}
Cw_d6n d6n vss {cwire*cscale}
Cw_d6p d6p vss {cwire*cscale}
Cw_d7 d7 vss {cwire*cscale}
Cw_d7n d7n vss {cwire*cscale}
Cw_d7p d7p vss {cwire*cscale}
Cw_d8 d8 vss {cwire*cscale}
Cw_d9 d9 vss {cwire*cscale}
Cw_d9n d9n vss {cwire*cscale}
Cw_d9p d9p vss {cwire*cscale}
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
Cw_h1b h1b vss {cwire*cscale}
Cw_h2b h2b vss {cwire*cscale}
Cw_h3 h3 vss {cwire*cscale}
Cw_h3b h3b vss {cwire*cscale}
Cw_hnandm hnandm vss {cwire*cscale}
Cw_hnorm hnorm vss {cwire*cscale}
Cw_itune itune vss {cwire*cscale}
Cw_l1 l1 vss {cwire*cscale}
Cw_l1b l1b vss {cwire*cscale}
Cw_l2b l2b vss {cwire*cscale}
Cw_l3 l3 vss {cwire*cscale}
Cw_l3b l3b vss {cwire*cscale}
Cw_lnandm lnandm vss {cwire*cscale}
Cw_lnorm lnorm vss {cwire*cscale}
Cw_nbd nbd vss {cwire*cscale}
Cw_nbr nbr vss {cwire*cscale}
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
Cw_xra xra vss {cwire*cscale}
Cw_xrb xrb vss {cwire*cscale}
.ends vco
