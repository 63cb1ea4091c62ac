* charge pump, current steering with replica matching
.subckt cp vdd vss nb up upb dn dnb s0 s1 out

* reference into the up-source diode
Nref vp nb vss vss nmos_lvt l=40n nfin=2 ; 10 uA from the bias unit
Npd vp vp vdd vdd pmos_lvt l=40n nfin=20 ; 20 fins: a 5-fin segment gives 2.5 uA at the diode, 2.6 uA with the drain at vctl
Ccvp vp vdd {1p*cscale}

* ratio select
Ns0n s0b s0 vss vss nmos_lvt l=20n nfin=1 ; logic inverter
Ns0p s0b s0 vdd vdd pmos_lvt l=20n nfin=1 ; logic inverter
Ns1n s1b s1 vss vss nmos_lvt l=20n nfin=1 ; logic inverter
Ns1p s1b s1 vdd vdd pmos_lvt l=20n nfin=1 ; logic inverter
Ntp0n gp0 s0 vp vss nmos_lvt l=20n nfin=1 ; pass vp to the s0 segment
Ntp0p gp0 s0b vp vdd pmos_lvt l=20n nfin=1 ; pass vp to the s0 segment
Nup0 gp0 s0 vdd vdd pmos_lvt l=20n nfin=1 ; segment off: gate to vdd
Ntp1n gp1 s1 vp vss nmos_lvt l=20n nfin=1 ; pass vp to the s1 segments
Ntp1p gp1 s1b vp vdd pmos_lvt l=20n nfin=1 ; pass vp to the s1 segments
Nup1 gp1 s1 vdd vdd pmos_lvt l=20n nfin=1 ; segments off: gate to vdd
Ntn0n gn0 s0 vn vss nmos_lvt l=20n nfin=1 ; pass vn to the s0 segment
Ntn0p gn0 s0b vn vdd pmos_lvt l=20n nfin=1 ; pass vn to the s0 segment
Ndn0 gn0 s0b vss vss nmos_lvt l=20n nfin=1 ; segment off: gate to vss
Ntn1n gn1 s1 vn vss nmos_lvt l=20n nfin=1 ; pass vn to the s1 segments
Ntn1p gn1 s1b vn vdd pmos_lvt l=20n nfin=1 ; pass vn to the s1 segments
Ndn1 gn1 s1b vss vss nmos_lvt l=20n nfin=1 ; segments off: gate to vss

* up sources, 7 + 1 (s0) + 2 (s1) segments of 2.63 uA
Nsp psrc vp vdd vdd pmos_lvt l=40n nfin=35 ; 7 segments, 0.53 uA/fin keeps Vsd,sat near 0.1 V
Nsp0 psrc gp0 vdd vdd pmos_lvt l=40n nfin=5 ; 1 segment
Nsp1 psrc gp1 vdd vdd pmos_lvt l=40n nfin=10 ; 2 segments

* down sinks, same segments, gate vn from the matching loop
Nsn nsrc vn vss vss nmos_lvt l=40n nfin=28 ; 7 segments of 4 fins, 0.66 uA/fin
Nsn0 nsrc gn0 vss vss nmos_lvt l=40n nfin=4 ; 1 segment
Nsn1 nsrc gn1 vss vss nmos_lvt l=40n nfin=8 ; 2 segments

* steering switches
Nwu out upb psrc vdd pmos_lvt l=20n nfin=8 ; 8 fins: 30 to 50 mV drop in the window, copied by the replica
Nwud steer up psrc vdd pmos_lvt l=20n nfin=8 ; dummy side, matches the main switch
Nwd out dn nsrc vss nmos_lvt l=20n nfin=8 ; 8 fins: 30 to 50 mV drop in the window, copied by the replica
Nwdd steer dnb nsrc vss nmos_lvt l=20n nfin=8 ; dummy side, matches the main switch

* replica of one segment, switches closed
Nrp rpsrc vp vdd vdd pmos_lvt l=40n nfin=5 ; one up segment
Nrwp rep vss rpsrc vdd pmos_lvt l=20n nfin=1 ; 1/8 of the main switch at 1/8 of the current
Nrwn rep vdd rnsrc vss nmos_lvt l=20n nfin=1 ; 1/8 of the main switch
Nrn rnsrc vn vss vss nmos_lvt l=40n nfin=4 ; one down segment

* matching amplifier: drives vn until rep sits at out
* The nmos pair is folded through mirrors because vn sits near 0.25 V, below where its drains could work at high out.
Nmt mtn nb vss vss nmos_lvt l=40n nfin=1 ; 5 uA tail
Nm1 md1 rep mtn vss nmos_lvt l=40n nfin=4 ; rep side, so vn rises with rep
Nm2 md2 out mtn vss nmos_lvt l=40n nfin=4 ; out side
Nm3 md1 md1 vdd vdd pmos_lvt l=40n nfin=2 ; diode load
Nm4 md2 md2 vdd vdd pmos_lvt l=40n nfin=2 ; diode load
Nm9 vn md1 vdd vdd pmos_lvt l=40n nfin=2 ; sources the rep-side current into vn
Nm10 mf md2 vdd vdd pmos_lvt l=40n nfin=2 ; folds the out-side current down
Nm11 mf mf vss vss nmos_lvt l=40n nfin=2 ; diode
Nm12 vn mf vss vss nmos_lvt l=40n nfin=2 ; sinks it from vn
Nmtp mtp vp vdd vdd pmos_lvt l=40n nfin=5 ; 2.6 uA tail for low out
Nm5 mdp rep mtp vdd pmos_lvt l=40n nfin=4 ; rep on the diode side
Nm6 vn out mtp vdd pmos_lvt l=40n nfin=4 ; out on the output side
Nm7 mdp mdp vss vss nmos_lvt l=40n nfin=2 ; mirror load
Nm8 vn mdp vss vss nmos_lvt l=40n nfin=2 ; mirror load
Ccvn vn vss {4p*cscale}

* steering buffer: unity gain, holds steer at out
Nbt btn nb vss vss nmos_lvt l=40n nfin=2 ; 10 uA tail
Nb1 bd out btn vss nmos_lvt l=40n nfin=4 ; out on the diode side
Nb2 steer steer btn vss nmos_lvt l=40n nfin=4 ; follower feedback
Nb3 bd bd vdd vdd pmos_lvt l=40n nfin=4 ; mirror load
Nb4 steer bd vdd vdd pmos_lvt l=40n nfin=4 ; mirror load
Nbtp btp vp vdd vdd pmos_lvt l=40n nfin=19 ; 10 uA tail for low out
Nb5 bdp out btp vdd pmos_lvt l=40n nfin=4 ; out on the diode side
Nb6 steer steer btp vdd pmos_lvt l=40n nfin=4 ; follower feedback
Nb7 bdp bdp vss vss nmos_lvt l=40n nfin=4 ; mirror load
Nb8 steer bdp vss vss nmos_lvt l=40n nfin=4 ; mirror load
* The buffer is far too slow for a single-sided pulse, so a capacitor holds steer within a few mV
* until it catches up. Without it the steered charge comes back as sharing and the gain drops 13 %.
Csteer steer vss {1p*cscale}

* wire loads
Cw_vp vp vss {cwire*cscale}
Cw_vn vn vss {cwire*cscale}
Cw_s0b s0b vss {cwire*cscale}
Cw_s1b s1b vss {cwire*cscale}
Cw_gp0 gp0 vss {cwire*cscale}
Cw_gp1 gp1 vss {cwire*cscale}
Cw_gn0 gn0 vss {cwire*cscale}
Cw_gn1 gn1 vss {cwire*cscale}
Cw_psrc psrc vss {cwire*cscale}
Cw_nsrc nsrc vss {cwire*cscale}
Cw_steer steer vss {cwire*cscale}
Cw_rpsrc rpsrc vss {cwire*cscale}
Cw_rep rep vss {cwire*cscale}
Cw_rnsrc rnsrc vss {cwire*cscale}
Cw_mtn mtn vss {cwire*cscale}
Cw_md1 md1 vss {cwire*cscale}
Cw_md2 md2 vss {cwire*cscale}
Cw_mf mf vss {cwire*cscale}
Cw_mtp mtp vss {cwire*cscale}
Cw_mdp mdp vss {cwire*cscale}
Cw_btn btn vss {cwire*cscale}
Cw_bd bd vss {cwire*cscale}
Cw_btp btp vss {cwire*cscale}
Cw_bdp bdp vss {cwire*cscale}
Cw_out out vss {cwire*cscale}
.ends cp
