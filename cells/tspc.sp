* tspc: true single-phase divide-by-7, 8 or 9
.subckt tspc vdd vss rst clk s0 s1 fb

* counter flip-flop 1 with the ratio feedback
Nf1nt x1 t vss vss nmos_lvt l=20n nfin=1 ; feedback term, same as a plain stage
Nf1ne1 x1 e1 f1a vss nmos_lvt l=20n nfin=1 ; static enable next to x, no charge sharing
Nf1np3 f1a p3 vss vss nmos_lvt l=20n nfin=1 ; feedback term for the 7 and 8 loops
Nf1ne2 x1 e2 f1b vss nmos_lvt l=20n nfin=1 ; static enable next to x, no charge sharing
Nf1np2 f1b p2 f1c vss nmos_lvt l=20n nfin=1 ; feedback term for the 8 and 9 loops
Nf1np5 f1c p5 vss vss nmos_lvt l=20n nfin=1 ; feedback term for the 8 and 9 loops
Nf1pt f1d t vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: four-high stack, x is up 78 ps before the edge at slow, 4.2 GHz
Nf1pe1 f1e e1 f1d vdd pmos_lvt l=20n nfin=2 ; dual of the enable, same stack width
Nf1pp3 f1e p3 f1d vdd pmos_lvt l=20n nfin=2 ; dual of the feedback term, same stack width
Nf1pe2 f1f e2 f1e vdd pmos_lvt l=20n nfin=2 ; dual of the enable, same stack width
Nf1pp2 f1f p2 f1e vdd pmos_lvt l=20n nfin=2 ; dual of the feedback term, same stack width
Nf1pp5 f1f p5 f1e vdd pmos_lvt l=20n nfin=2 ; dual of the feedback term, same stack width
Nf1pc x1 clk f1f vdd pmos_lvt l=20n nfin=2 ; clock next to x, isolates x while the clock is high
Npre1 y1 clk vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: precharges y within half a 4.2 GHz cycle at slow
Nevx1 y1 x1 ym1 vss nmos_lvt l=20n nfin=2 ; 2 fins: y falls well before the output stage pulls down, keeps the dip shallow
Nevc1 ym1 clk vss vss nmos_lvt l=20n nfin=2 ; same as the device above, clock at the rail
Nup1 p1 y1 vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: rising output, the slow path through two stages
Ndnc1 p1 clk pm1 vss nmos_lvt l=20n nfin=1 ; 1 fin: clock next to the output so a held high sees no charge sharing
Ndny1 pm1 y1 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: weak against y falling, held-high dip stays near 0.21 V

* counter flip-flops 2 to 5
Nsp2 xm2 p1 vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: master node charges in half a cycle at slow
Nsc2 x2 clk xm2 vdd pmos_lvt l=20n nfin=2 ; series with the data device, clock next to x
Nsn2 x2 p1 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: pull-down only needs to beat a half cycle
Npre2 y2 clk vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: precharges y within half a 4.2 GHz cycle at slow
Nevx2 y2 x2 ym2 vss nmos_lvt l=20n nfin=2 ; 2 fins: y falls well before the output stage pulls down, keeps the dip shallow
Nevc2 ym2 clk vss vss nmos_lvt l=20n nfin=2 ; same as the device above, clock at the rail
Nup2 p2 y2 vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: rising output, the slow path through two stages
Ndnc2 p2 clk pm2 vss nmos_lvt l=20n nfin=1 ; 1 fin: clock next to the output so a held high sees no charge sharing
Ndny2 pm2 y2 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: weak against y falling, held-high dip stays near 0.21 V
Nsp3 xm3 p2 vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: master node charges in half a cycle at slow
Nsc3 x3 clk xm3 vdd pmos_lvt l=20n nfin=2 ; series with the data device, clock next to x
Nsn3 x3 p2 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: pull-down only needs to beat a half cycle
Npre3 y3 clk vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: precharges y within half a 4.2 GHz cycle at slow
Nevx3 y3 x3 ym3 vss nmos_lvt l=20n nfin=2 ; 2 fins: y falls well before the output stage pulls down, keeps the dip shallow
Nevc3 ym3 clk vss vss nmos_lvt l=20n nfin=2 ; same as the device above, clock at the rail
Nup3 p3 y3 vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: rising output, the slow path through two stages
Ndnc3 p3 clk pm3 vss nmos_lvt l=20n nfin=1 ; 1 fin: clock next to the output so a held high sees no charge sharing
Ndny3 pm3 y3 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: weak against y falling, held-high dip stays near 0.21 V
Nsp4 xm4 p3 vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: master node charges in half a cycle at slow
Nsc4 x4 clk xm4 vdd pmos_lvt l=20n nfin=2 ; series with the data device, clock next to x
Nsn4 x4 p3 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: pull-down only needs to beat a half cycle
Npre4 y4 clk vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: precharges y within half a 4.2 GHz cycle at slow
Nevx4 y4 x4 ym4 vss nmos_lvt l=20n nfin=2 ; 2 fins: y falls well before the output stage pulls down, keeps the dip shallow
Nevc4 ym4 clk vss vss nmos_lvt l=20n nfin=2 ; same as the device above, clock at the rail
Nup4 p4 y4 vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: rising output, the slow path through two stages
Ndnc4 p4 clk pm4 vss nmos_lvt l=20n nfin=1 ; 1 fin: clock next to the output so a held high sees no charge sharing
Ndny4 pm4 y4 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: weak against y falling, held-high dip stays near 0.21 V
Nsp5 xm5 p4 vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: master node charges in half a cycle at slow
Nsc5 x5 clk xm5 vdd pmos_lvt l=20n nfin=2 ; series with the data device, clock next to x
Nsn5 x5 p4 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: pull-down only needs to beat a half cycle
Npre5 y5 clk vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: precharges y within half a 4.2 GHz cycle at slow
Nevx5 y5 x5 ym5 vss nmos_lvt l=20n nfin=2 ; 2 fins: y falls well before the output stage pulls down, keeps the dip shallow
Nevc5 ym5 clk vss vss nmos_lvt l=20n nfin=2 ; same as the device above, clock at the rail
Nup5 p5 y5 vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: rising output, the slow path through two stages
Ndnc5 p5 clk pm5 vss nmos_lvt l=20n nfin=1 ; 1 fin: clock next to the output so a held high sees no charge sharing
Ndny5 pm5 y5 vss vss nmos_lvt l=20n nfin=1 ; 1 fin: weak against y falling, held-high dip stays near 0.21 V

* output flip-flop, high for one clock cycle per period
Nonp2 xo p2 vss vss nmos_lvt l=20n nfin=1 ; decode term
Nonp3 xo p3 vss vss nmos_lvt l=20n nfin=1 ; decode term
Nopp2 oa p2 vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: three-high stack
Nopp3 ob p3 oa vdd pmos_lvt l=20n nfin=2 ; three-high stack
Nopc xo clk ob vdd pmos_lvt l=20n nfin=2 ; clock next to x
Npreo yo clk vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: precharges y within half a 4.2 GHz cycle at slow
Nevxo yo xo ymo vss nmos_lvt l=20n nfin=2 ; 2 fins: y falls well before the output stage pulls down, keeps the dip shallow
Nevco ymo clk vss vss nmos_lvt l=20n nfin=2 ; same as the device above, clock at the rail
Nupo po yo vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: rising output, the slow path through two stages
Ndnco po clk pmo vss nmos_lvt l=20n nfin=1 ; 1 fin: clock next to the output so a held high sees no charge sharing
Ndnyo pmo yo vss vss nmos_lvt l=20n nfin=1 ; 1 fin: weak against y falling, held-high dip stays near 0.21 V

* fb driver, gated by rst
* While rst is high fb is held low at once, because the synchronised reset takes six clk
* edges to reach the output flip-flop, and an fb edge from the power-up state would
* latch the PFD's down output until the first reference edge.
Nb1n fbn po fbg vss nmos_lvt l=20n nfin=2 ; 2 fins: the stack keeps the 1-fin inverter's fall
Nb1g fbg ra vss vss nmos_lvt l=20n nfin=2 ; 2 fins: stacked with the data device
Nb1p fbn po vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: light load on the output flip-flop
Nb1r fbn ra vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: pulls fbn high while rst is high
Nb2n fb fbn vss vss nmos_lvt l=20n nfin=2 ; 2 fins: two 2-fin inverters and wire in the pfd
Nb2p fb fbn vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: two 2-fin inverters and wire in the pfd

* reset synchronizer
Nrin ra rst vss vss nmos_lvt l=20n nfin=1 ; minimum, rst is slow
Nrip ra rst vdd vdd pmos_lvt l=20n nfin=1 ; minimum, rst is slow
Nspa xma ra vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: master node charges in half a cycle at slow
Nsca xa clk xma vdd pmos_lvt l=20n nfin=2 ; series with the data device, clock next to x
Nsna xa ra vss vss nmos_lvt l=20n nfin=1 ; 1 fin: pull-down only needs to beat a half cycle
Nprea ya clk vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: precharges y within half a 4.2 GHz cycle at slow
Nevxa ya xa yma vss nmos_lvt l=20n nfin=2 ; 2 fins: y falls well before the output stage pulls down, keeps the dip shallow
Nevca yma clk vss vss nmos_lvt l=20n nfin=2 ; same as the device above, clock at the rail
Nupa pa ya vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: rising output, the slow path through two stages
Ndnca pa clk pma vss nmos_lvt l=20n nfin=1 ; 1 fin: clock next to the output so a held high sees no charge sharing
Ndnya pma ya vss vss nmos_lvt l=20n nfin=1 ; 1 fin: weak against y falling, held-high dip stays near 0.21 V
Nrmn rb pa vss vss nmos_lvt l=20n nfin=1 ; minimum, keeps the second stage idle out of reset
Nrmp rb pa vdd vdd pmos_lvt l=20n nfin=1 ; minimum, keeps the second stage idle out of reset
Nspb xmb rb vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: master node charges in half a cycle at slow
Nscb xb clk xmb vdd pmos_lvt l=20n nfin=2 ; series with the data device, clock next to x
Nsnb xb rb vss vss nmos_lvt l=20n nfin=1 ; 1 fin: pull-down only needs to beat a half cycle
Npreb yb clk vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: precharges y within half a 4.2 GHz cycle at slow
Nevxb yb xb ymb vss nmos_lvt l=20n nfin=2 ; 2 fins: y falls well before the output stage pulls down, keeps the dip shallow
Nevcb ymb clk vss vss nmos_lvt l=20n nfin=2 ; same as the device above, clock at the rail
Nupb pb yb vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: rising output, the slow path through two stages
Ndncb pb clk pmb vss nmos_lvt l=20n nfin=1 ; 1 fin: clock next to the output so a held high sees no charge sharing
Ndnyb pmb yb vss vss nmos_lvt l=20n nfin=1 ; 1 fin: weak against y falling, held-high dip stays near 0.21 V
Nron rsb pb vss vss nmos_lvt l=20n nfin=1 ; minimum, static between resets
Nrop rsb pb vdd vdd pmos_lvt l=20n nfin=1 ; minimum, static between resets

* feedback tap, t = not p4 unless in reset
Ntna t p4 tm vss nmos_lvt l=20n nfin=2 ; 2 fins: series pair in the feedback path
Ntnb tm rsb vss vss nmos_lvt l=20n nfin=2 ; 2 fins: series pair, static input at the rail
Ntpa t p4 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: parallel pull-up
Ntpb t rsb vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: parallel pull-up, static

* ratio decode, e1 = not s1, e2 = s1 or s0
Ndan e1 s1 vss vss nmos_lvt l=20n nfin=1 ; static
Ndap e1 s1 vdd vdd pmos_lvt l=20n nfin=1 ; static
Ndbn s0b s0 vss vss nmos_lvt l=20n nfin=1 ; static
Ndbp s0b s0 vdd vdd pmos_lvt l=20n nfin=1 ; static
Ndcn e2 e1 dm vss nmos_lvt l=20n nfin=1 ; static
Ndcm dm s0b vss vss nmos_lvt l=20n nfin=1 ; static
Ndcp e2 e1 vdd vdd pmos_lvt l=20n nfin=1 ; static
Ndcq e2 s0b vdd vdd pmos_lvt l=20n nfin=1 ; static

* wire load
Cw_x1 x1 vss {cwire*cscale}
Cw_t t vss {cwire*cscale}
Cw_e1 e1 vss {cwire*cscale}
Cw_f1a f1a vss {cwire*cscale}
Cw_p3 p3 vss {cwire*cscale}
Cw_e2 e2 vss {cwire*cscale}
Cw_f1b f1b vss {cwire*cscale}
Cw_p2 p2 vss {cwire*cscale}
Cw_f1c f1c vss {cwire*cscale}
Cw_p5 p5 vss {cwire*cscale}
Cw_f1d f1d vss {cwire*cscale}
Cw_f1e f1e vss {cwire*cscale}
Cw_f1f f1f vss {cwire*cscale}
Cw_y1 y1 vss {cwire*cscale}
Cw_ym1 ym1 vss {cwire*cscale}
Cw_p1 p1 vss {cwire*cscale}
Cw_pm1 pm1 vss {cwire*cscale}
Cw_xm2 xm2 vss {cwire*cscale}
Cw_x2 x2 vss {cwire*cscale}
Cw_y2 y2 vss {cwire*cscale}
Cw_ym2 ym2 vss {cwire*cscale}
Cw_pm2 pm2 vss {cwire*cscale}
Cw_xm3 xm3 vss {cwire*cscale}
Cw_x3 x3 vss {cwire*cscale}
Cw_y3 y3 vss {cwire*cscale}
Cw_ym3 ym3 vss {cwire*cscale}
Cw_pm3 pm3 vss {cwire*cscale}
Cw_xm4 xm4 vss {cwire*cscale}
Cw_x4 x4 vss {cwire*cscale}
Cw_y4 y4 vss {cwire*cscale}
Cw_ym4 ym4 vss {cwire*cscale}
Cw_p4 p4 vss {cwire*cscale}
Cw_pm4 pm4 vss {cwire*cscale}
Cw_xm5 xm5 vss {cwire*cscale}
Cw_x5 x5 vss {cwire*cscale}
Cw_y5 y5 vss {cwire*cscale}
Cw_ym5 ym5 vss {cwire*cscale}
Cw_pm5 pm5 vss {cwire*cscale}
Cw_xo xo vss {cwire*cscale}
Cw_oa oa vss {cwire*cscale}
Cw_ob ob vss {cwire*cscale}
Cw_yo yo vss {cwire*cscale}
Cw_ymo ymo vss {cwire*cscale}
Cw_po po vss {cwire*cscale}
Cw_pmo pmo vss {cwire*cscale}
Cw_fbn fbn vss {cwire*cscale}
Cw_fbg fbg vss {cwire*cscale}
Cw_fb fb vss {cwire*cscale}
Cw_ra ra vss {cwire*cscale}
Cw_xma xma vss {cwire*cscale}
Cw_xa xa vss {cwire*cscale}
Cw_ya ya vss {cwire*cscale}
Cw_yma yma vss {cwire*cscale}
Cw_pa pa vss {cwire*cscale}
Cw_pma pma vss {cwire*cscale}
Cw_rb rb vss {cwire*cscale}
Cw_xmb xmb vss {cwire*cscale}
Cw_xb xb vss {cwire*cscale}
Cw_yb yb vss {cwire*cscale}
Cw_ymb ymb vss {cwire*cscale}
Cw_pb pb vss {cwire*cscale}
Cw_pmb pmb vss {cwire*cscale}
Cw_rsb rsb vss {cwire*cscale}
Cw_tm tm vss {cwire*cscale}
Cw_s0b s0b vss {cwire*cscale}
Cw_dm dm vss {cwire*cscale}
.ends tspc
