* tristate phase-frequency detector
.subckt pfd vdd vss rst ref fb up upb dn dnb

* up flip-flop, D tied high: arm while ref is low, set on its rising edge
Nckun ckbu ref vss vss nmos_lvt l=20n nfin=1 ; input load like one inverter
Nckup ckbu ref vdd vdd pmos_lvt l=20n nfin=1 ; input load like one inverter
Nxuna xu ckbu vss vss nmos_lvt l=20n nfin=2 ; logic gate
Nxunb xu mu vss vss nmos_lvt l=20n nfin=2 ; logic gate
Nxupa xu_s ckbu vdd vdd pmos_lvt l=20n nfin=4 ; stacked pull-up, twice the fins
Nxupb xu mu xu_s vdd pmos_lvt l=20n nfin=4 ; stacked pull-up, twice the fins
Nmuna mu r vss vss nmos_lvt l=20n nfin=2 ; logic gate
Nmunb mu xu vss vss nmos_lvt l=20n nfin=2 ; logic gate
Nmupa mu_s r vdd vdd pmos_lvt l=20n nfin=4 ; stacked pull-up, twice the fins
Nmupb mu xu mu_s vdd pmos_lvt l=20n nfin=4 ; stacked pull-up, twice the fins
Nyuna yu ref yu_n vss nmos_lvt l=20n nfin=2 ; set path
Nyunb yu_n mu vss vss nmos_lvt l=20n nfin=2 ; set path
Nyunc yu qu vss vss nmos_lvt l=20n nfin=2 ; hold path
Nyupa yu_p ref vdd vdd pmos_lvt l=20n nfin=4 ; pull-up
Nyupb yu_p mu vdd vdd pmos_lvt l=20n nfin=4 ; pull-up
Nyupc yu qu yu_p vdd pmos_lvt l=20n nfin=4 ; pull-up
Nquna qu r vss vss nmos_lvt l=20n nfin=2 ; logic gate
Nqunb qu yu vss vss nmos_lvt l=20n nfin=2 ; logic gate
Nqupa qu_s r vdd vdd pmos_lvt l=20n nfin=4 ; stacked pull-up, twice the fins
Nqupb qu yu qu_s vdd pmos_lvt l=20n nfin=4 ; stacked pull-up, twice the fins

* up and upb drivers, aligned
Nbun qub qu vss vss nmos_lvt l=20n nfin=2 ; first of two inversions
Nbup qub qu vdd vdd pmos_lvt l=20n nfin=2 ; first of two inversions
Noun up qub vss vss nmos_lvt l=20n nfin=2 ; 2 fins: slower edges on the pmos switch even out the up and dn charge at zero phase error
Noup up qub vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: slower edges on the pmos switch even out the up and dn charge at zero phase error
Nutn qut vdd qu vss nmos_lvt l=20n nfin=2 ; pass gate: delay like one inverter
Nutp qut vss qu vdd pmos_lvt l=20n nfin=2 ; pass gate: delay like one inverter
Nobun upb qut vss vss nmos_lvt l=20n nfin=2 ; 2 fins: slower edges on the pmos switch even out the up and dn charge at zero phase error
Nobup upb qut vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: slower edges on the pmos switch even out the up and dn charge at zero phase error
Nkun upb up vss vss nmos_lvt l=20n nfin=1 ; weak cross-coupling aligns the complements
Nkup upb up vdd vdd pmos_lvt l=20n nfin=1 ; weak cross-coupling aligns the complements
Nkbun up upb vss vss nmos_lvt l=20n nfin=1 ; weak cross-coupling aligns the complements
Nkbup up upb vdd vdd pmos_lvt l=20n nfin=1 ; weak cross-coupling aligns the complements

* dn flip-flop, D tied high: arm while fb is low, set on its rising edge
Nckdn ckbd fb vss vss nmos_lvt l=20n nfin=1 ; input load like one inverter
Nckdp ckbd fb vdd vdd pmos_lvt l=20n nfin=1 ; input load like one inverter
Nxdna xd ckbd vss vss nmos_lvt l=20n nfin=2 ; logic gate
Nxdnb xd md vss vss nmos_lvt l=20n nfin=2 ; logic gate
Nxdpa xd_s ckbd vdd vdd pmos_lvt l=20n nfin=4 ; stacked pull-up, twice the fins
Nxdpb xd md xd_s vdd pmos_lvt l=20n nfin=4 ; stacked pull-up, twice the fins
Nmdna md r vss vss nmos_lvt l=20n nfin=2 ; logic gate
Nmdnb md xd vss vss nmos_lvt l=20n nfin=2 ; logic gate
Nmdpa md_s r vdd vdd pmos_lvt l=20n nfin=4 ; stacked pull-up, twice the fins
Nmdpb md xd md_s vdd pmos_lvt l=20n nfin=4 ; stacked pull-up, twice the fins
Nydna yd fb yd_n vss nmos_lvt l=20n nfin=2 ; set path
Nydnb yd_n md vss vss nmos_lvt l=20n nfin=2 ; set path
Nydnc yd qd vss vss nmos_lvt l=20n nfin=2 ; hold path
Nydpa yd_p fb vdd vdd pmos_lvt l=20n nfin=4 ; pull-up
Nydpb yd_p md vdd vdd pmos_lvt l=20n nfin=4 ; pull-up
Nydpc yd qd yd_p vdd pmos_lvt l=20n nfin=4 ; pull-up
Nqdna qd r vss vss nmos_lvt l=20n nfin=2 ; logic gate
Nqdnb qd yd vss vss nmos_lvt l=20n nfin=2 ; logic gate
Nqdpa qd_s r vdd vdd pmos_lvt l=20n nfin=4 ; stacked pull-up, twice the fins
Nqdpb qd yd qd_s vdd pmos_lvt l=20n nfin=4 ; stacked pull-up, twice the fins

* dn and dnb drivers, aligned
Nbdn qdb qd vss vss nmos_lvt l=20n nfin=2 ; first of two inversions
Nbdp qdb qd vdd vdd pmos_lvt l=20n nfin=2 ; first of two inversions
Nodn dn qdb vss vss nmos_lvt l=20n nfin=4 ; drives an 8-fin pump switch
Nodp dn qdb vdd vdd pmos_lvt l=20n nfin=4 ; drives an 8-fin pump switch
Ndtn qdt vdd qd vss nmos_lvt l=20n nfin=2 ; pass gate: delay like one inverter
Ndtp qdt vss qd vdd pmos_lvt l=20n nfin=2 ; pass gate: delay like one inverter
Nobdn dnb qdt vss vss nmos_lvt l=20n nfin=4 ; drives an 8-fin pump switch
Nobdp dnb qdt vdd vdd pmos_lvt l=20n nfin=4 ; drives an 8-fin pump switch
Nkdn dnb dn vss vss nmos_lvt l=20n nfin=1 ; weak cross-coupling aligns the complements
Nkdp dnb dn vdd vdd pmos_lvt l=20n nfin=1 ; weak cross-coupling aligns the complements
Nkbdn dn dnb vss vss nmos_lvt l=20n nfin=1 ; weak cross-coupling aligns the complements
Nkbdp dn dnb vdd vdd pmos_lvt l=20n nfin=1 ; weak cross-coupling aligns the complements

* reset: both set, delayed so the pump switches fully turn on; rst holds it
Nana both qu a_s vss nmos_lvt l=20n nfin=2 ; logic gate
Nanb a_s qd vss vss nmos_lvt l=20n nfin=2 ; logic gate
Napa both qu vdd vdd pmos_lvt l=20n nfin=2 ; logic gate
Napb both qd vdd vdd pmos_lvt l=20n nfin=2 ; logic gate
Ndl0n dl0 both vss vss nmos_lvt l=40n nfin=1 ; reset delay, about 15 ps a stage
Ndl0p dl0 both vdd vdd pmos_lvt l=40n nfin=1 ; reset delay, about 15 ps a stage
Ndl1n dl1 dl0 vss vss nmos_lvt l=40n nfin=1 ; reset delay, about 15 ps a stage
Ndl1p dl1 dl0 vdd vdd pmos_lvt l=40n nfin=1 ; reset delay, about 15 ps a stage
Ndl2n dl2 dl1 vss vss nmos_lvt l=40n nfin=1 ; reset delay, about 15 ps a stage
Ndl2p dl2 dl1 vdd vdd pmos_lvt l=40n nfin=1 ; reset delay, about 15 ps a stage
Ndl3n dl3 dl2 vss vss nmos_lvt l=40n nfin=1 ; reset delay, about 15 ps a stage
Ndl3p dl3 dl2 vdd vdd pmos_lvt l=40n nfin=1 ; reset delay, about 15 ps a stage
Nrsn rstb rst vss vss nmos_lvt l=20n nfin=1 ; logic inverter
Nrsp rstb rst vdd vdd pmos_lvt l=20n nfin=1 ; logic inverter
Nrna r dl3 r_s vss nmos_lvt l=20n nfin=2 ; reset when both set or rst high
Nrnb r_s rstb vss vss nmos_lvt l=20n nfin=2 ; reset when both set or rst high
Nrpa r dl3 vdd vdd pmos_lvt l=20n nfin=2 ; reset when both set or rst high
Nrpb r rstb vdd vdd pmos_lvt l=20n nfin=2 ; reset when both set or rst high

* wire loads
Cw_xu_s xu_s vss {cwire*cscale}
Cw_mu_s mu_s vss {cwire*cscale}
Cw_yu_n yu_n vss {cwire*cscale}
Cw_yu_p yu_p vss {cwire*cscale}
Cw_qu_s qu_s vss {cwire*cscale}
Cw_ckbu ckbu vss {cwire*cscale}
Cw_xu xu vss {cwire*cscale}
Cw_mu mu vss {cwire*cscale}
Cw_yu yu vss {cwire*cscale}
Cw_qu qu vss {cwire*cscale}
Cw_qub qub vss {cwire*cscale}
Cw_qut qut vss {cwire*cscale}
Cw_up up vss {cwire*cscale}
Cw_upb upb vss {cwire*cscale}
Cw_xd_s xd_s vss {cwire*cscale}
Cw_md_s md_s vss {cwire*cscale}
Cw_yd_n yd_n vss {cwire*cscale}
Cw_yd_p yd_p vss {cwire*cscale}
Cw_qd_s qd_s vss {cwire*cscale}
Cw_ckbd ckbd vss {cwire*cscale}
Cw_xd xd vss {cwire*cscale}
Cw_md md vss {cwire*cscale}
Cw_yd yd vss {cwire*cscale}
Cw_qd qd vss {cwire*cscale}
Cw_qdb qdb vss {cwire*cscale}
Cw_qdt qdt vss {cwire*cscale}
Cw_dn dn vss {cwire*cscale}
Cw_dnb dnb vss {cwire*cscale}
Cw_a_s a_s vss {cwire*cscale}
Cw_dl0 dl0 vss {cwire*cscale}
Cw_dl1 dl1 vss {cwire*cscale}
Cw_dl2 dl2 vss {cwire*cscale}
Cw_dl3 dl3 vss {cwire*cscale}
Cw_r_s r_s vss {cwire*cscale}
Cw_both both vss {cwire*cscale}
Cw_rstb rstb vss {cwire*cscale}
Cw_r r vss {cwire*cscale}
.ends pfd
