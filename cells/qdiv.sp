* qdiv: two-stage injection-locked ring divide-by-2 with a 15-cell unary tail DAC
.subckt qdiv vdd vss nb b0 b1 b2 b3 slow injp injn i ib q qb

* row and column decode (row = b3 b2, column = b1 b0)
* Built from pass-gate muxes, as the oscillator's decode is, so that every node is driven at
* every code. The former stacked NOR and NAND gates left their middle nodes on leakage alone.
xb1n vdd vss b1 b1n qdiv_inv
xb3n vdd vss b3 b3n qdiv_inv
xrow1 vdd vss b2 b3 b3n row1 qdiv_or
xrow3 vdd vss b2 b3 b3n row3 qdiv_and
xcol1 vdd vss b0 b1 b1n col1 qdiv_or
xcol3 vdd vss b0 b1 b1n col3 qdiv_and
xrow1n vdd vss row1 row1n qdiv_inv
xrow3n vdd vss row3 row3n qdiv_inv

* cell terms (row m and column n), one switch each in place of two in series
xa5 vdd vss col1 row1 row1n a5 qdiv_and
xa6 vdd vss b1 row1 row1n a6 qdiv_and
xa7 vdd vss col3 row1 row1n a7 qdiv_and
xa9 vdd vss col1 b3 b3n a9 qdiv_and
xa10 vdd vss b1 b3 b3n a10 qdiv_and
xa11 vdd vss col3 b3 b3n a11 qdiv_and
xa13 vdd vss col1 row3 row3n a13 qdiv_and
xa14 vdd vss b1 row3 row3n a14 qdiv_and
xa15 vdd vss col3 row3 row3n a15 qdiv_and

* tail DAC: base plus 15 unary cells into the diode at dac
* Cell k = 4m + n is on for code >= k. Its switches form row m+1 or (row m and column n).
* While nb is up the unit device holds each cell node at vss when its switches are off.
Nn_base dac nb vss vss nmos_lvt l=40n nfin=14 ; 14 fins: 70 uA base, sets band 0
Nn_sw1r dac row1 cell1 vss nmos_lvt l=20n nfin=2 ; 2 fins: under 20 mV drop at 5 uA
Nn_sw1c dac col1 cell1 vss nmos_lvt l=20n nfin=2 ; 2 fins: under 20 mV drop at 5 uA
Nn_cell1 cell1 nb vss vss nmos_lvt l=40n nfin=1 ; 1 fin: 5 uA unit, one band step
Nn_sw2r dac row1 cell2 vss nmos_lvt l=20n nfin=2 ; 2 fins: under 20 mV drop at 5 uA
Nn_sw2c dac b1 cell2 vss nmos_lvt l=20n nfin=2 ; 2 fins: under 20 mV drop at 5 uA
Nn_cell2 cell2 nb vss vss nmos_lvt l=40n nfin=1 ; 1 fin: 5 uA unit, one band step
Nn_sw3r dac row1 cell3 vss nmos_lvt l=20n nfin=2 ; 2 fins: under 20 mV drop at 5 uA
Nn_sw3c dac col3 cell3 vss nmos_lvt l=20n nfin=2 ; 2 fins: under 20 mV drop at 5 uA
Nn_cell3 cell3 nb vss vss nmos_lvt l=40n nfin=1 ; 1 fin: 5 uA unit, one band step
Nn_sw4 dac row1 cell4 vss nmos_lvt l=20n nfin=2 ; 2 fins: under 20 mV drop at 5 uA
Nn_cell4 cell4 nb vss vss nmos_lvt l=40n nfin=1 ; 1 fin: 5 uA unit, one band step
Nn_sw5p dac b3 cell5 vss nmos_lvt l=20n nfin=2 ; 2 fins: under 20 mV drop at 5 uA
Nn_sw5a dac a5 cell5 vss nmos_lvt l=20n nfin=2 ; 2 fins: under 20 mV drop at 5 uA
Nn_cell5 cell5 nb vss vss nmos_lvt l=40n nfin=1 ; 1 fin: 5 uA unit, one band step
Nn_sw6p dac b3 cell6 vss nmos_lvt l=20n nfin=2 ; 2 fins: under 20 mV drop at 5 uA
Nn_sw6a dac a6 cell6 vss nmos_lvt l=20n nfin=2 ; 2 fins: under 20 mV drop at 5 uA
Nn_cell6 cell6 nb vss vss nmos_lvt l=40n nfin=1 ; 1 fin: 5 uA unit, one band step
Nn_sw7p dac b3 cell7 vss nmos_lvt l=20n nfin=2 ; 2 fins: under 20 mV drop at 5 uA
Nn_sw7a dac a7 cell7 vss nmos_lvt l=20n nfin=2 ; 2 fins: under 20 mV drop at 5 uA
Nn_cell7 cell7 nb vss vss nmos_lvt l=40n nfin=1 ; 1 fin: 5 uA unit, one band step
Nn_sw8 dac b3 cell8 vss nmos_lvt l=20n nfin=2 ; 2 fins: under 20 mV drop at 5 uA
Nn_cell8 cell8 nb vss vss nmos_lvt l=40n nfin=1 ; 1 fin: 5 uA unit, one band step
Nn_sw9p dac row3 cell9 vss nmos_lvt l=20n nfin=2 ; 2 fins: under 20 mV drop at 5 uA
Nn_sw9a dac a9 cell9 vss nmos_lvt l=20n nfin=2 ; 2 fins: under 20 mV drop at 5 uA
Nn_cell9 cell9 nb vss vss nmos_lvt l=40n nfin=1 ; 1 fin: 5 uA unit, one band step
Nn_sw10p dac row3 cell10 vss nmos_lvt l=20n nfin=2 ; 2 fins: under 20 mV drop at 5 uA
Nn_sw10a dac a10 cell10 vss nmos_lvt l=20n nfin=2 ; 2 fins: under 20 mV drop at 5 uA
Nn_cell10 cell10 nb vss vss nmos_lvt l=40n nfin=1 ; 1 fin: 5 uA unit, one band step
Nn_sw11p dac row3 cell11 vss nmos_lvt l=20n nfin=2 ; 2 fins: under 20 mV drop at 5 uA
Nn_sw11a dac a11 cell11 vss nmos_lvt l=20n nfin=2 ; 2 fins: under 20 mV drop at 5 uA
Nn_cell11 cell11 nb vss vss nmos_lvt l=40n nfin=1 ; 1 fin: 5 uA unit, one band step
Nn_sw12 dac row3 cell12 vss nmos_lvt l=20n nfin=2 ; 2 fins: under 20 mV drop at 5 uA
Nn_cell12 cell12 nb vss vss nmos_lvt l=40n nfin=1 ; 1 fin: 5 uA unit, one band step
Nn_sw13 dac a13 cell13 vss nmos_lvt l=20n nfin=2 ; 2 fins: under 20 mV drop at 5 uA
Nn_cell13 cell13 nb vss vss nmos_lvt l=40n nfin=1 ; 1 fin: 5 uA unit, one band step
Nn_sw14 dac a14 cell14 vss nmos_lvt l=20n nfin=2 ; 2 fins: under 20 mV drop at 5 uA
Nn_cell14 cell14 nb vss vss nmos_lvt l=40n nfin=1 ; 1 fin: 5 uA unit, one band step
Nn_sw15 dac a15 cell15 vss nmos_lvt l=20n nfin=2 ; 2 fins: under 20 mV drop at 5 uA
Nn_cell15 cell15 nb vss vss nmos_lvt l=40n nfin=1 ; 1 fin: 5 uA unit, one band step

* tail bias with the slow ramp
* The ramp resistor is bypassed while slow is low. With slow high the code change reaches the
* tails through 20 Mohm and 0.5 pF (10 us, 6.4 us at the fast corner).
Np_dac dac dac vdd vdd pmos_lvt l=40n nfin=48 ; 48 fins: 1.5 to 3 uA a fin, keeps dac above 0.3 V for the switches
Rramp dac pg {20Meg*rscale}
Cramp pg vdd {0.5p*cscale}
Np_slowb slowb slow vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: static control
Nn_slowb slowb slow vss vss nmos_lvt l=20n nfin=1 ; 1 fin: static control
Nn_bypass dac slowb pg vss nmos_lvt l=20n nfin=2 ; 2 fins: bypass settles pg in about 2 ns
Np_bypass dac slow pg vdd pmos_lvt l=20n nfin=2 ; 2 fins: pmos half of the bypass, dac sits near 0.35 V
Np_mirror ng pg vdd vdd pmos_lvt l=40n nfin=48 ; 48 fins: copies the DAC current 1:1 into the footer diode
Nn_footd ng ng vss vss nmos_lvt l=40n nfin=48 ; 48 fins: footer reference, same density as the footers

* stage tails, one pair for each stage
Np_head1 vt1 pg vdd vdd pmos_lvt l=40n nfin=13 ; 13 fins: 0.27 of the DAC current, saturated with 80 mV across
Nn_foot1 vb1 ng vss vss nmos_lvt l=40n nfin=13 ; 13 fins: matches the header
Np_head2 vt2 pg vdd vdd pmos_lvt l=40n nfin=13 ; 13 fins: 0.27 of the DAC current, saturated with 80 mV across
Nn_foot2 vb2 ng vss vss nmos_lvt l=40n nfin=13 ; 13 fins: matches the header

* stage 1 (i, ib) from stage 2, crossed
Np_drv_i i q vt1 vdd pmos_lvt l=20n nfin=3 ; 3 fins: driver beats the starved latch when stage 2 flips
Nn_drv_i i q vb1 vss nmos_lvt l=20n nfin=3 ; 3 fins: as the pmos driver
Np_drv_ib ib qb vt1 vdd pmos_lvt l=20n nfin=3 ; 3 fins: as drv_i
Nn_drv_ib ib qb vb1 vss nmos_lvt l=20n nfin=3 ; 3 fins: as drv_i
Np_lat_i i ib vt1 vdd pmos_lvt l=20n nfin=2 ; 2 fins: 2/3 of the driver, regenerates after each injection
Nn_lat_i i ib vb1 vss nmos_lvt l=20n nfin=2 ; 2 fins: as the pmos latch
Np_lat_ib ib i vt1 vdd pmos_lvt l=20n nfin=2 ; 2 fins: as lat_i
Nn_lat_ib ib i vb1 vss nmos_lvt l=20n nfin=2 ; 2 fins: as lat_i
Np_cm_i i ib vdd vdd pmos_lvt l=40n nfin=1 ; 1 fin: rail latch holds the common mode near vdd/2 and breaks the equal state
Nn_cm_i i ib vss vss nmos_lvt l=40n nfin=1 ; 1 fin: as the pmos rail latch
Np_cm_ib ib i vdd vdd pmos_lvt l=40n nfin=1 ; 1 fin: as cm_i
Nn_cm_ib ib i vss vss nmos_lvt l=40n nfin=1 ; 1 fin: as cm_i
Nn_inj1 i injp ib vss nmos_lvt l=20n nfin=3 ; 3 fins: direct injection, locks beyond +-30 % at band 4

* stage 2 (q, qb) from stage 1
Np_drv_q q ib vt2 vdd pmos_lvt l=20n nfin=3 ; 3 fins: as stage 1
Nn_drv_q q ib vb2 vss nmos_lvt l=20n nfin=3 ; 3 fins: as stage 1
Np_drv_qb qb i vt2 vdd pmos_lvt l=20n nfin=3 ; 3 fins: as stage 1
Nn_drv_qb qb i vb2 vss nmos_lvt l=20n nfin=3 ; 3 fins: as stage 1
Np_lat_q q qb vt2 vdd pmos_lvt l=20n nfin=2 ; 2 fins: as stage 1
Nn_lat_q q qb vb2 vss nmos_lvt l=20n nfin=2 ; 2 fins: as stage 1
Np_lat_qb qb q vt2 vdd pmos_lvt l=20n nfin=2 ; 2 fins: as stage 1
Nn_lat_qb qb q vb2 vss nmos_lvt l=20n nfin=2 ; 2 fins: as stage 1
Np_cm_q q qb vdd vdd pmos_lvt l=40n nfin=1 ; 1 fin: as stage 1
Nn_cm_q q qb vss vss nmos_lvt l=40n nfin=1 ; 1 fin: as stage 1
Np_cm_qb qb q vdd vdd pmos_lvt l=40n nfin=1 ; 1 fin: as stage 1
Nn_cm_qb qb q vss vss nmos_lvt l=40n nfin=1 ; 1 fin: as stage 1
Nn_inj2 q injn qb vss nmos_lvt l=20n nfin=3 ; 3 fins: as inj1

* wire load
Cw_b1n b1n vss {cwire_quad*cscale}
Cw_b3n b3n vss {cwire_quad*cscale}
Cw_row1 row1 vss {cwire_quad*cscale}
Cw_row3 row3 vss {cwire_quad*cscale}
Cw_col1 col1 vss {cwire_quad*cscale}
Cw_col3 col3 vss {cwire_quad*cscale}
Cw_row1n row1n vss {cwire_quad*cscale}
Cw_row3n row3n vss {cwire_quad*cscale}
Cw_a5 a5 vss {cwire_quad*cscale}
Cw_a6 a6 vss {cwire_quad*cscale}
Cw_a7 a7 vss {cwire_quad*cscale}
Cw_a9 a9 vss {cwire_quad*cscale}
Cw_a10 a10 vss {cwire_quad*cscale}
Cw_a11 a11 vss {cwire_quad*cscale}
Cw_a13 a13 vss {cwire_quad*cscale}
Cw_a14 a14 vss {cwire_quad*cscale}
Cw_a15 a15 vss {cwire_quad*cscale}
Cw_dac dac vss {cwire_quad*cscale}
Cw_cell1 cell1 vss {cwire_quad*cscale}
Cw_cell2 cell2 vss {cwire_quad*cscale}
Cw_cell3 cell3 vss {cwire_quad*cscale}
Cw_cell4 cell4 vss {cwire_quad*cscale}
Cw_cell5 cell5 vss {cwire_quad*cscale}
Cw_cell6 cell6 vss {cwire_quad*cscale}
Cw_cell7 cell7 vss {cwire_quad*cscale}
Cw_cell8 cell8 vss {cwire_quad*cscale}
Cw_cell9 cell9 vss {cwire_quad*cscale}
Cw_cell10 cell10 vss {cwire_quad*cscale}
Cw_cell11 cell11 vss {cwire_quad*cscale}
Cw_cell12 cell12 vss {cwire_quad*cscale}
Cw_cell13 cell13 vss {cwire_quad*cscale}
Cw_cell14 cell14 vss {cwire_quad*cscale}
Cw_cell15 cell15 vss {cwire_quad*cscale}
Cw_pg pg vss {cwire_quad*cscale}
Cw_slowb slowb vss {cwire_quad*cscale}
Cw_ng ng vss {cwire_quad*cscale}
Cw_vt1 vt1 vss {cwire_quad*cscale}
Cw_vb1 vb1 vss {cwire_quad*cscale}
Cw_vt2 vt2 vss {cwire_quad*cscale}
Cw_vb2 vb2 vss {cwire_quad*cscale}
Cw_i i vss {cwire_quad*cscale}
Cw_q q vss {cwire_quad*cscale}
Cw_ib ib vss {cwire_quad*cscale}
Cw_qb qb vss {cwire_quad*cscale}
.ends qdiv

* decode gates
.subckt qdiv_inv vdd vss a y
Np y a vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: static logic, drives a few gates
Nn y a vss vss nmos_lvt l=20n nfin=1 ; 1 fin: static logic, drives a few gates
.ends qdiv_inv

* y = a while s is high, else 0
.subckt qdiv_and vdd vss a s sn y
Nn y s a vss nmos_lvt l=20n nfin=1 ; 1 fin: pass gate into a few switch gates
Np y sn a vdd pmos_lvt l=20n nfin=1 ; 1 fin: pass gate into a few switch gates
Nk y sn vss vss nmos_lvt l=20n nfin=1 ; 1 fin: holds y low while s is low
.ends qdiv_and

* y = a while s is low, else vdd
.subckt qdiv_or vdd vss a s sn y
Nn y sn a vss nmos_lvt l=20n nfin=1 ; 1 fin: pass gate into a few switch gates
Np y s a vdd pmos_lvt l=20n nfin=1 ; 1 fin: pass gate into a few switch gates
Nk y sn vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: holds y high while s is high
.ends qdiv_or
