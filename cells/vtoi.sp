* vtoi: degenerated nmos pair comparing vctl with a 0.34 V diode reference
.subckt vtoi vdd vss nbf vctl itune

* 10 uA copies of nbf
Nrn rp nbf vss vss nmos_lvt l=40n nfin=2 ; 2 fins: 10 uA copy of nbf
Nrd rp rp vdd vdd pmos_lvt l=40n nfin=8 ; 8 fins: low density so that the copies keep a small knee
Nrp vref rp vdd vdd pmos_lvt l=40n nfin=8 ; 8 fins: 10 uA into the reference diode
* At the unit current the 3-fin diode sits below its zero-TC density, so vref falls as the
* temperature rises and shifts the tuning curves along vctl by as much.
Nrr vref vref vss vss nmos_lvt l=40n nfin=3 ; 3 fins: 0.34 V at 10 uA
Cref vref vss {2p*cscale}

* level shift, the same on both inputs
Nfc vss vctl vs vdd pmos_lvt l=40n nfin=256 ; 256 fins: deep weak inversion keeps the shift small at the top of vctl
Nfr vss vref vsr vdd pmos_lvt l=40n nfin=256 ; 256 fins: matches the vctl follower
Nfcs vs rp vdd vdd pmos_lvt l=40n nfin=4 ; 4 fins: 5 uA follower current
Nfrs vsr rp vdd vdd pmos_lvt l=40n nfin=4 ; 4 fins: 5 uA follower current

* pair, 1/Rdeg plus 2/gm sets the gain
Nin vdd vs s1 vss nmos_lvt l=40n nfin=1024 ; 1024 fins: weak inversion, so the source stays above the tail's knee at vctl 0.22 V
Nrf md vsr s2 vss nmos_lvt l=40n nfin=1024 ; 1024 fins: matches the input device
Rdeg s1 s2 {1.5k*rscale}
Nt1 s1 nbf vss vss nmos_lvt l=40n nfin=32 ; 32 fins: 160 uA tail, linear range +-0.3 V
Nt2 s2 nbf vss vss nmos_lvt l=40n nfin=32 ; 32 fins: 160 uA tail

* output mirror: sources into the header what the reference side carries, so the sink grows with vctl
Nmd md md vdd vdd pmos_lvt l=40n nfin=384 ; 384 fins: under 1 uA a fin, keeps md above s2 at the slow corner
Nmo itune md vdd vdd pmos_lvt l=40n nfin=384 ; 384 fins: 1:1 copy into the header

Cw_rp rp vss {cwire*cscale}
Cw_vref vref vss {cwire*cscale}
Cw_vs vs vss {cwire*cscale}
Cw_vsr vsr vss {cwire*cscale}
Cw_md md vss {cwire*cscale}
Cw_s1 s1 vss {cwire*cscale}
Cw_s2 s2 vss {cwire*cscale}
.ends vtoi
