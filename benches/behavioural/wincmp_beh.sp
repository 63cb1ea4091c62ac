* Window comparator stand-in, 0.46 and 0.24 V without hysteresis
.subckt wincmp_beh vdd vss nb vctl hi lo
Bhi hii vss V=v(vdd,vss)*sw(v(vctl,vss)-0.46)
Blo loi vss V=v(vdd,vss)*(1-sw(v(vctl,vss)-0.24))
Rhi hii hi 1k
Rlo loi lo 1k
Rnb nb vss 1g
.ends
