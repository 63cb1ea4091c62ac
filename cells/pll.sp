* fabricpll top level
.subckt pll vdd vss ref pd fast preset fbsync rel byp slow s0 s1 b0 b1 b2 b3 yi yq yib yqb fb hi lo

* reference input buffer, and its twin on fb so the PFD sees both pins one buffer late
xrefbuf vdd vss ref refb qbuf
xfbbuf vdd vss fb fbb qbuf

* bias and tuning
xbias vdd vss pd fast nb pb nbf bias
xvtoi vdd vss nbf vctl itune vtoi
xwin vdd vss nb vctl hi lo wincmp

* oscillator and quadrature divider
xvco vdd vss nbf itune b0 b1 b2 b3 slow op on vco
xqdiv vdd vss nb b0 b1 b2 b3 slow op on i ib q qb qdiv

* tap buffer on i and its dummies, so all four phases see the same load
xtap vdd vss i clk qbuf
xdumq vdd vss q dumq qbuf
xdumib vdd vss ib dumib qbuf
xdumqb vdd vss qb dumqb qbuf

* release gate and output buffers
xrel vdd vss rel byp refb i ib q qb gi gib gq gqb release
xbufi vdd vss gi yi qbuf
xbufq vdd vss gq yq qbuf
xbufib vdd vss gib yib qbuf
xbufqb vdd vss gqb yqb qbuf

* feedback divider, detector, pump and filter
xtspc vdd vss fbsync clk s0 s1 fb tspc
xpfd vdd vss preset refb fbb up upb dn dnb pfd
xcp vdd vss nb up upb dn dnb s0 s1 vctl cp
xlpf vdd vss nb vctl preset lpf

* Wire loads of the nets that no cell drives. Every other net has its load in the cell
* that drives it (vctl in cp, itune in vco's header).
Cw_ref ref vss {cwire*cscale}
Cw_pd pd vss {cwire*cscale}
Cw_fast fast vss {cwire*cscale}
Cw_preset preset vss {cwire*cscale}
Cw_fbsync fbsync vss {cwire*cscale}
Cw_rel rel vss {cwire*cscale}
Cw_byp byp vss {cwire*cscale}
Cw_slow slow vss {cwire*cscale}
Cw_s0 s0 vss {cwire*cscale}
Cw_s1 s1 vss {cwire*cscale}
Cw_b0 b0 vss {cwire*cscale}
Cw_b1 b1 vss {cwire*cscale}
Cw_b2 b2 vss {cwire*cscale}
Cw_b3 b3 vss {cwire*cscale}
.ends pll
