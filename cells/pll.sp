* fabricpll top level
.subckt pll vdd vss ref pd fast preset fbsync rel byp slow s0 s1 b0 b1 b2 b3 yi yq yib yqb fb hi lo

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
xrel vdd vss rel byp ref i ib q qb gi gib gq gqb release
xbufi vdd vss gi yi qbuf
xbufq vdd vss gq yq qbuf
xbufib vdd vss gib yib qbuf
xbufqb vdd vss gqb yqb qbuf

* feedback divider, detector, pump and filter
xtspc vdd vss fbsync clk s0 s1 fb tspc
xpfd vdd vss preset ref fb up upb dn dnb pfd
xcp vdd vss nb up upb dn dnb s0 s1 vctl cp
xlpf vdd vss nb vctl preset lpf
.ends pll
