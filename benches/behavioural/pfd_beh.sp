* Tristate PFD stand-in with a 40 ps reset path
.subckt pfd_beh vdd vss rst ref fb up upb dn dnb
Xup vdd vss ref vdd clear up upb dff_beh
Xdn vdd vss fb vdd clear dn dnb dff_beh
Bboth both vss V=v(vdd,vss)*(1-(1-sw(v(up,vss)-0.5*v(vdd,vss))*sw(v(dn,vss)-0.5*v(vdd,vss)))
+ *(1-sw(v(rst,vss)-0.5*v(vdd,vss))))
Xclear vdd vss both clear edge_beh tau=30p
.ends
