* release: glitch-free start and stop of the four phases, with reference bypass
.subckt release vdd vss rel byp ref i ib q qb gi gib gq gqb

* local clocks, one pair for each phase and the reference
Nn_ck_i ck_i i vss vss nmos_lvt l=20n nfin=1 ; 1 fin: smallest load on the input
Np_ck_i ck_i i vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: smallest load on the input
Nn_ckb_i ckb_i ck_i vss vss nmos_lvt l=20n nfin=1 ; 1 fin: clock pair for the flops
Np_ckb_i ckb_i ck_i vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: clock pair for the flops
Nn_ck_q ck_q q vss vss nmos_lvt l=20n nfin=1 ; 1 fin: smallest load on the input
Np_ck_q ck_q q vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: smallest load on the input
Nn_ckb_q ckb_q ck_q vss vss nmos_lvt l=20n nfin=1 ; 1 fin: clock pair for the flops
Np_ckb_q ckb_q ck_q vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: clock pair for the flops
Nn_ck_ib ck_ib ib vss vss nmos_lvt l=20n nfin=1 ; 1 fin: smallest load on the input
Np_ck_ib ck_ib ib vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: smallest load on the input
Nn_ckb_ib ckb_ib ck_ib vss vss nmos_lvt l=20n nfin=1 ; 1 fin: clock pair for the flops
Np_ckb_ib ckb_ib ck_ib vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: clock pair for the flops
Nn_ck_qb ck_qb qb vss vss nmos_lvt l=20n nfin=1 ; 1 fin: smallest load on the input
Np_ck_qb ck_qb qb vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: smallest load on the input
Nn_ckb_qb ckb_qb ck_qb vss vss nmos_lvt l=20n nfin=1 ; 1 fin: clock pair for the flops
Np_ckb_qb ckb_qb ck_qb vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: clock pair for the flops
Nn_ck_ref ck_ref ref vss vss nmos_lvt l=20n nfin=1 ; 1 fin: smallest load on the input
Np_ck_ref ck_ref ref vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: smallest load on the input
Nn_ckb_ref ckb_ref ck_ref vss vss nmos_lvt l=20n nfin=1 ; 1 fin: clock pair for the flops
Np_ckb_ref ckb_ref ck_ref vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: clock pair for the flops

* release request, blocked while the reference path is on
* run = rel and not byp and not refen, from two pass-gate ANDs so that no node sits between
* two devices that are off together (a NOR3's pmos stack floated while bypassed)
Nn_runa run_a bypb rel vss nmos_lvt l=20n nfin=1 ; 1 fin: slow control level, passes rel while byp is low
Np_runa run_a byp rel vdd pmos_lvt l=20n nfin=1 ; 1 fin: pmos half of the pass gate
Nk_runa run_a byp vss vss nmos_lvt l=20n nfin=1 ; 1 fin: holds run_a low while byp is high
Nn_run run refen_s run_a vss nmos_lvt l=20n nfin=1 ; 1 fin: passes run_a while refen is low
Np_run run refen run_a vdd pmos_lvt l=20n nfin=1 ; 1 fin: pmos half of the pass gate
Nk_run run refen vss vss nmos_lvt l=20n nfin=1 ; 1 fin: holds run low while refen is high

* two-flop synchronizer on the falling edge of i
Nn_sync_min sync_m ckb_i run vss nmos_lvt l=20n nfin=1 ; 1 fin: master input gate
Np_sync_min sync_m ck_i run vdd pmos_lvt l=20n nfin=1 ; 1 fin: master input gate
Nn_sync_m sync_mb sync_m vss vss nmos_lvt l=20n nfin=1 ; 1 fin: static logic, settles within a quarter cycle
Np_sync_m sync_mb sync_m vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: static logic, settles within a quarter cycle
Nn_sync_mk sync_mk sync_mb vss vss nmos_lvt l=20n nfin=1 ; 1 fin: keeper, gated off while the latch is open
Np_sync_mk sync_mk sync_mb vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: keeper, gated off while the latch is open
Nn_sync_mfb sync_m ck_i sync_mk vss nmos_lvt l=20n nfin=1 ; 1 fin: master keeper gate
Np_sync_mfb sync_m ckb_i sync_mk vdd pmos_lvt l=20n nfin=1 ; 1 fin: master keeper gate
Nn_sync_sin sync_s ck_i sync_mb vss nmos_lvt l=20n nfin=1 ; 1 fin: slave input gate
Np_sync_sin sync_s ckb_i sync_mb vdd pmos_lvt l=20n nfin=1 ; 1 fin: slave input gate
Nn_sync_s sync sync_s vss vss nmos_lvt l=20n nfin=1 ; 1 fin: static logic, settles within a quarter cycle
Np_sync_s sync sync_s vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: static logic, settles within a quarter cycle
Nn_sync_sk sync_sk sync vss vss nmos_lvt l=20n nfin=1 ; 1 fin: keeper, gated off while the latch is open
Np_sync_sk sync_sk sync vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: keeper, gated off while the latch is open
Nn_sync_sfb sync_s ckb_i sync_sk vss nmos_lvt l=20n nfin=1 ; 1 fin: slave keeper gate
Np_sync_sfb sync_s ck_i sync_sk vdd pmos_lvt l=20n nfin=1 ; 1 fin: slave keeper gate
Nn_en_i_min en_i_m ckb_i sync vss nmos_lvt l=20n nfin=1 ; 1 fin: master input gate
Np_en_i_min en_i_m ck_i sync vdd pmos_lvt l=20n nfin=1 ; 1 fin: master input gate
Nn_en_i_m en_i_mb en_i_m vss vss nmos_lvt l=20n nfin=1 ; 1 fin: static logic, settles within a quarter cycle
Np_en_i_m en_i_mb en_i_m vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: static logic, settles within a quarter cycle
Nn_en_i_mk en_i_mk en_i_mb vss vss nmos_lvt l=20n nfin=1 ; 1 fin: keeper, gated off while the latch is open
Np_en_i_mk en_i_mk en_i_mb vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: keeper, gated off while the latch is open
Nn_en_i_mfb en_i_m ck_i en_i_mk vss nmos_lvt l=20n nfin=1 ; 1 fin: master keeper gate
Np_en_i_mfb en_i_m ckb_i en_i_mk vdd pmos_lvt l=20n nfin=1 ; 1 fin: master keeper gate
Nn_en_i_sin en_i_s ck_i en_i_mb vss nmos_lvt l=20n nfin=1 ; 1 fin: slave input gate
Np_en_i_sin en_i_s ckb_i en_i_mb vdd pmos_lvt l=20n nfin=1 ; 1 fin: slave input gate
Nn_en_i_s en_i en_i_s vss vss nmos_lvt l=20n nfin=1 ; 1 fin: static logic, settles within a quarter cycle
Np_en_i_s en_i en_i_s vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: static logic, settles within a quarter cycle
Nn_en_i_sk en_i_sk en_i vss vss nmos_lvt l=20n nfin=1 ; 1 fin: keeper, gated off while the latch is open
Np_en_i_sk en_i_sk en_i vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: keeper, gated off while the latch is open
Nn_en_i_sfb en_i_s ckb_i en_i_sk vss nmos_lvt l=20n nfin=1 ; 1 fin: slave keeper gate
Np_en_i_sfb en_i_s ck_i en_i_sk vdd pmos_lvt l=20n nfin=1 ; 1 fin: slave keeper gate

* enable chain, each stage on the falling edge of its own phase
Nn_en_q_min en_q_m ckb_q en_i vss nmos_lvt l=20n nfin=1 ; 1 fin: master input gate
Np_en_q_min en_q_m ck_q en_i vdd pmos_lvt l=20n nfin=1 ; 1 fin: master input gate
Nn_en_q_m en_q_mb en_q_m vss vss nmos_lvt l=20n nfin=1 ; 1 fin: static logic, settles within a quarter cycle
Np_en_q_m en_q_mb en_q_m vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: static logic, settles within a quarter cycle
Nn_en_q_mk en_q_mk en_q_mb vss vss nmos_lvt l=20n nfin=1 ; 1 fin: keeper, gated off while the latch is open
Np_en_q_mk en_q_mk en_q_mb vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: keeper, gated off while the latch is open
Nn_en_q_mfb en_q_m ck_q en_q_mk vss nmos_lvt l=20n nfin=1 ; 1 fin: master keeper gate
Np_en_q_mfb en_q_m ckb_q en_q_mk vdd pmos_lvt l=20n nfin=1 ; 1 fin: master keeper gate
Nn_en_q_sin en_q_s ck_q en_q_mb vss nmos_lvt l=20n nfin=1 ; 1 fin: slave input gate
Np_en_q_sin en_q_s ckb_q en_q_mb vdd pmos_lvt l=20n nfin=1 ; 1 fin: slave input gate
Nn_en_q_s en_q en_q_s vss vss nmos_lvt l=20n nfin=1 ; 1 fin: static logic, settles within a quarter cycle
Np_en_q_s en_q en_q_s vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: static logic, settles within a quarter cycle
Nn_en_q_sk en_q_sk en_q vss vss nmos_lvt l=20n nfin=1 ; 1 fin: keeper, gated off while the latch is open
Np_en_q_sk en_q_sk en_q vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: keeper, gated off while the latch is open
Nn_en_q_sfb en_q_s ckb_q en_q_sk vss nmos_lvt l=20n nfin=1 ; 1 fin: slave keeper gate
Np_en_q_sfb en_q_s ck_q en_q_sk vdd pmos_lvt l=20n nfin=1 ; 1 fin: slave keeper gate
Nn_en_ib_min en_ib_m ckb_ib en_q vss nmos_lvt l=20n nfin=1 ; 1 fin: master input gate
Np_en_ib_min en_ib_m ck_ib en_q vdd pmos_lvt l=20n nfin=1 ; 1 fin: master input gate
Nn_en_ib_m en_ib_mb en_ib_m vss vss nmos_lvt l=20n nfin=1 ; 1 fin: static logic, settles within a quarter cycle
Np_en_ib_m en_ib_mb en_ib_m vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: static logic, settles within a quarter cycle
Nn_en_ib_mk en_ib_mk en_ib_mb vss vss nmos_lvt l=20n nfin=1 ; 1 fin: keeper, gated off while the latch is open
Np_en_ib_mk en_ib_mk en_ib_mb vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: keeper, gated off while the latch is open
Nn_en_ib_mfb en_ib_m ck_ib en_ib_mk vss nmos_lvt l=20n nfin=1 ; 1 fin: master keeper gate
Np_en_ib_mfb en_ib_m ckb_ib en_ib_mk vdd pmos_lvt l=20n nfin=1 ; 1 fin: master keeper gate
Nn_en_ib_sin en_ib_s ck_ib en_ib_mb vss nmos_lvt l=20n nfin=1 ; 1 fin: slave input gate
Np_en_ib_sin en_ib_s ckb_ib en_ib_mb vdd pmos_lvt l=20n nfin=1 ; 1 fin: slave input gate
Nn_en_ib_s en_ib en_ib_s vss vss nmos_lvt l=20n nfin=1 ; 1 fin: static logic, settles within a quarter cycle
Np_en_ib_s en_ib en_ib_s vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: static logic, settles within a quarter cycle
Nn_en_ib_sk en_ib_sk en_ib vss vss nmos_lvt l=20n nfin=1 ; 1 fin: keeper, gated off while the latch is open
Np_en_ib_sk en_ib_sk en_ib vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: keeper, gated off while the latch is open
Nn_en_ib_sfb en_ib_s ckb_ib en_ib_sk vss nmos_lvt l=20n nfin=1 ; 1 fin: slave keeper gate
Np_en_ib_sfb en_ib_s ck_ib en_ib_sk vdd pmos_lvt l=20n nfin=1 ; 1 fin: slave keeper gate
Nn_en_qb_min en_qb_m ckb_qb en_ib vss nmos_lvt l=20n nfin=1 ; 1 fin: master input gate
Np_en_qb_min en_qb_m ck_qb en_ib vdd pmos_lvt l=20n nfin=1 ; 1 fin: master input gate
Nn_en_qb_m en_qb_mb en_qb_m vss vss nmos_lvt l=20n nfin=1 ; 1 fin: static logic, settles within a quarter cycle
Np_en_qb_m en_qb_mb en_qb_m vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: static logic, settles within a quarter cycle
Nn_en_qb_mk en_qb_mk en_qb_mb vss vss nmos_lvt l=20n nfin=1 ; 1 fin: keeper, gated off while the latch is open
Np_en_qb_mk en_qb_mk en_qb_mb vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: keeper, gated off while the latch is open
Nn_en_qb_mfb en_qb_m ck_qb en_qb_mk vss nmos_lvt l=20n nfin=1 ; 1 fin: master keeper gate
Np_en_qb_mfb en_qb_m ckb_qb en_qb_mk vdd pmos_lvt l=20n nfin=1 ; 1 fin: master keeper gate
Nn_en_qb_sin en_qb_s ck_qb en_qb_mb vss nmos_lvt l=20n nfin=1 ; 1 fin: slave input gate
Np_en_qb_sin en_qb_s ckb_qb en_qb_mb vdd pmos_lvt l=20n nfin=1 ; 1 fin: slave input gate
Nn_en_qb_s en_qb en_qb_s vss vss nmos_lvt l=20n nfin=1 ; 1 fin: static logic, settles within a quarter cycle
Np_en_qb_s en_qb en_qb_s vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: static logic, settles within a quarter cycle
Nn_en_qb_sk en_qb_sk en_qb vss vss nmos_lvt l=20n nfin=1 ; 1 fin: keeper, gated off while the latch is open
Np_en_qb_sk en_qb_sk en_qb vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: keeper, gated off while the latch is open
Nn_en_qb_sfb en_qb_s ckb_qb en_qb_sk vss nmos_lvt l=20n nfin=1 ; 1 fin: slave keeper gate
Np_en_qb_sfb en_qb_s ck_qb en_qb_sk vdd pmos_lvt l=20n nfin=1 ; 1 fin: slave keeper gate

* bypass request, held off until every phase has stopped
Nn_bypb bypb byp vss vss nmos_lvt l=20n nfin=1 ; 1 fin: slow control level
Np_bypb bypb byp vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: slow control level

* pass = byp and not en_i and not en_qb, built as run is
Nn_passa pass_a en_i_s byp vss nmos_lvt l=20n nfin=1 ; 1 fin: slow control level, passes byp while en_i is low
Np_passa pass_a en_i byp vdd pmos_lvt l=20n nfin=1 ; 1 fin: pmos half of the pass gate
Nk_passa pass_a en_i vss vss nmos_lvt l=20n nfin=1 ; 1 fin: holds pass_a low while en_i is high
Nn_pass pass en_qb_s pass_a vss nmos_lvt l=20n nfin=1 ; 1 fin: passes pass_a while en_qb is low
Np_pass pass en_qb pass_a vdd pmos_lvt l=20n nfin=1 ; 1 fin: pmos half of the pass gate
Nk_pass pass en_qb vss vss nmos_lvt l=20n nfin=1 ; 1 fin: holds pass low while en_qb is high
Nn_refsync_min refsync_m ckb_ref pass vss nmos_lvt l=20n nfin=1 ; 1 fin: master input gate
Np_refsync_min refsync_m ck_ref pass vdd pmos_lvt l=20n nfin=1 ; 1 fin: master input gate
Nn_refsync_m refsync_mb refsync_m vss vss nmos_lvt l=20n nfin=1 ; 1 fin: static logic, settles within a quarter cycle
Np_refsync_m refsync_mb refsync_m vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: static logic, settles within a quarter cycle
Nn_refsync_mk refsync_mk refsync_mb vss vss nmos_lvt l=20n nfin=1 ; 1 fin: keeper, gated off while the latch is open
Np_refsync_mk refsync_mk refsync_mb vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: keeper, gated off while the latch is open
Nn_refsync_mfb refsync_m ck_ref refsync_mk vss nmos_lvt l=20n nfin=1 ; 1 fin: master keeper gate
Np_refsync_mfb refsync_m ckb_ref refsync_mk vdd pmos_lvt l=20n nfin=1 ; 1 fin: master keeper gate
Nn_refsync_sin refsync_s ck_ref refsync_mb vss nmos_lvt l=20n nfin=1 ; 1 fin: slave input gate
Np_refsync_sin refsync_s ckb_ref refsync_mb vdd pmos_lvt l=20n nfin=1 ; 1 fin: slave input gate
Nn_refsync_s refsync refsync_s vss vss nmos_lvt l=20n nfin=1 ; 1 fin: static logic, settles within a quarter cycle
Np_refsync_s refsync refsync_s vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: static logic, settles within a quarter cycle
Nn_refsync_sk refsync_sk refsync vss vss nmos_lvt l=20n nfin=1 ; 1 fin: keeper, gated off while the latch is open
Np_refsync_sk refsync_sk refsync vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: keeper, gated off while the latch is open
Nn_refsync_sfb refsync_s ckb_ref refsync_sk vss nmos_lvt l=20n nfin=1 ; 1 fin: slave keeper gate
Np_refsync_sfb refsync_s ck_ref refsync_sk vdd pmos_lvt l=20n nfin=1 ; 1 fin: slave keeper gate
Nn_refen_min refen_m ckb_ref refsync vss nmos_lvt l=20n nfin=1 ; 1 fin: master input gate
Np_refen_min refen_m ck_ref refsync vdd pmos_lvt l=20n nfin=1 ; 1 fin: master input gate
Nn_refen_m refen_mb refen_m vss vss nmos_lvt l=20n nfin=1 ; 1 fin: static logic, settles within a quarter cycle
Np_refen_m refen_mb refen_m vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: static logic, settles within a quarter cycle
Nn_refen_mk refen_mk refen_mb vss vss nmos_lvt l=20n nfin=1 ; 1 fin: keeper, gated off while the latch is open
Np_refen_mk refen_mk refen_mb vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: keeper, gated off while the latch is open
Nn_refen_mfb refen_m ck_ref refen_mk vss nmos_lvt l=20n nfin=1 ; 1 fin: master keeper gate
Np_refen_mfb refen_m ckb_ref refen_mk vdd pmos_lvt l=20n nfin=1 ; 1 fin: master keeper gate
Nn_refen_sin refen_s ck_ref refen_mb vss nmos_lvt l=20n nfin=1 ; 1 fin: slave input gate
Np_refen_sin refen_s ckb_ref refen_mb vdd pmos_lvt l=20n nfin=1 ; 1 fin: slave input gate
Nn_refen_s refen refen_s vss vss nmos_lvt l=20n nfin=1 ; 1 fin: static logic, settles within a quarter cycle
Np_refen_s refen refen_s vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: static logic, settles within a quarter cycle
Nn_refen_sk refen_sk refen vss vss nmos_lvt l=20n nfin=1 ; 1 fin: keeper, gated off while the latch is open
Np_refen_sk refen_sk refen vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: keeper, gated off while the latch is open
Nn_refen_sfb refen_s ckb_ref refen_sk vss nmos_lvt l=20n nfin=1 ; 1 fin: slave keeper gate
Np_refen_sfb refen_s ck_ref refen_sk vdd pmos_lvt l=20n nfin=1 ; 1 fin: slave keeper gate

* reference gate, shared by the four outputs
Nn_refgate_ref refgate ref refgate_x vss nmos_lvt l=20n nfin=4 ; 4 fins: stacked pair, drives four output gates
Nn_refgate_en refgate_x refen vss vss nmos_lvt l=20n nfin=4 ; 4 fins: stacked pair, drives four output gates
Np_refgate_ref refgate ref vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins: drives four output gates
Np_refgate_en refgate refen vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins: drives four output gates

* output gates, the same in every path
Nn_gate_i_in gated_i i gate_i_x vss nmos_lvt l=20n nfin=4 ; 4 fins: stacked pair, input offset is 0.25 ps of path sigma at slow
Nn_gate_i_en gate_i_x en_i vss vss nmos_lvt l=20n nfin=4 ; 4 fins: stacked pair, input offset is 0.25 ps of path sigma at slow
Np_gate_i_in gated_i i vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins: rise delay equals the stacked fall, 0.5 fF on the divider output
Np_gate_i_en gated_i en_i vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins: rise delay equals the stacked fall, 0.5 fF on the divider output
Nn_out_i_in gi gated_i out_i_x vss nmos_lvt l=20n nfin=8 ; 8 fins: stacked pair, fall balances the 6-fin rise for duty
Nn_out_i_ref out_i_x refgate vss vss nmos_lvt l=20n nfin=8 ; 8 fins: stacked pair, fall balances the 6-fin rise for duty
Np_out_i_in gi gated_i vdd vdd pmos_lvt l=20n nfin=6 ; 6 fins: 4 ps edge into the qbuf input, 0.11 ps of path sigma
Np_out_i_ref gi refgate vdd vdd pmos_lvt l=20n nfin=6 ; 6 fins: 4 ps edge into the qbuf input, 0.11 ps of path sigma
Nn_gate_q_in gated_q q gate_q_x vss nmos_lvt l=20n nfin=4 ; 4 fins: stacked pair, input offset is 0.25 ps of path sigma at slow
Nn_gate_q_en gate_q_x en_q vss vss nmos_lvt l=20n nfin=4 ; 4 fins: stacked pair, input offset is 0.25 ps of path sigma at slow
Np_gate_q_in gated_q q vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins: rise delay equals the stacked fall, 0.5 fF on the divider output
Np_gate_q_en gated_q en_q vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins: rise delay equals the stacked fall, 0.5 fF on the divider output
Nn_out_q_in gq gated_q out_q_x vss nmos_lvt l=20n nfin=8 ; 8 fins: stacked pair, fall balances the 6-fin rise for duty
Nn_out_q_ref out_q_x refgate vss vss nmos_lvt l=20n nfin=8 ; 8 fins: stacked pair, fall balances the 6-fin rise for duty
Np_out_q_in gq gated_q vdd vdd pmos_lvt l=20n nfin=6 ; 6 fins: 4 ps edge into the qbuf input, 0.11 ps of path sigma
Np_out_q_ref gq refgate vdd vdd pmos_lvt l=20n nfin=6 ; 6 fins: 4 ps edge into the qbuf input, 0.11 ps of path sigma
Nn_gate_ib_in gated_ib ib gate_ib_x vss nmos_lvt l=20n nfin=4 ; 4 fins: stacked pair, input offset is 0.25 ps of path sigma at slow
Nn_gate_ib_en gate_ib_x en_ib vss vss nmos_lvt l=20n nfin=4 ; 4 fins: stacked pair, input offset is 0.25 ps of path sigma at slow
Np_gate_ib_in gated_ib ib vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins: rise delay equals the stacked fall, 0.5 fF on the divider output
Np_gate_ib_en gated_ib en_ib vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins: rise delay equals the stacked fall, 0.5 fF on the divider output
Nn_out_ib_in gib gated_ib out_ib_x vss nmos_lvt l=20n nfin=8 ; 8 fins: stacked pair, fall balances the 6-fin rise for duty
Nn_out_ib_ref out_ib_x refgate vss vss nmos_lvt l=20n nfin=8 ; 8 fins: stacked pair, fall balances the 6-fin rise for duty
Np_out_ib_in gib gated_ib vdd vdd pmos_lvt l=20n nfin=6 ; 6 fins: 4 ps edge into the qbuf input, 0.11 ps of path sigma
Np_out_ib_ref gib refgate vdd vdd pmos_lvt l=20n nfin=6 ; 6 fins: 4 ps edge into the qbuf input, 0.11 ps of path sigma
Nn_gate_qb_in gated_qb qb gate_qb_x vss nmos_lvt l=20n nfin=4 ; 4 fins: stacked pair, input offset is 0.25 ps of path sigma at slow
Nn_gate_qb_en gate_qb_x en_qb vss vss nmos_lvt l=20n nfin=4 ; 4 fins: stacked pair, input offset is 0.25 ps of path sigma at slow
Np_gate_qb_in gated_qb qb vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins: rise delay equals the stacked fall, 0.5 fF on the divider output
Np_gate_qb_en gated_qb en_qb vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins: rise delay equals the stacked fall, 0.5 fF on the divider output
Nn_out_qb_in gqb gated_qb out_qb_x vss nmos_lvt l=20n nfin=8 ; 8 fins: stacked pair, fall balances the 6-fin rise for duty
Nn_out_qb_ref out_qb_x refgate vss vss nmos_lvt l=20n nfin=8 ; 8 fins: stacked pair, fall balances the 6-fin rise for duty
Np_out_qb_in gqb gated_qb vdd vdd pmos_lvt l=20n nfin=6 ; 6 fins: 4 ps edge into the qbuf input, 0.11 ps of path sigma
Np_out_qb_ref gqb refgate vdd vdd pmos_lvt l=20n nfin=6 ; 6 fins: 4 ps edge into the qbuf input, 0.11 ps of path sigma

* wire load
Cw_ck_i ck_i vss {cwire_quad*cscale}
Cw_ckb_i ckb_i vss {cwire_quad*cscale}
Cw_ck_q ck_q vss {cwire_quad*cscale}
Cw_ckb_q ckb_q vss {cwire_quad*cscale}
Cw_ck_ib ck_ib vss {cwire_quad*cscale}
Cw_ckb_ib ckb_ib vss {cwire_quad*cscale}
Cw_ck_qb ck_qb vss {cwire_quad*cscale}
Cw_ckb_qb ckb_qb vss {cwire_quad*cscale}
Cw_ck_ref ck_ref vss {cwire_quad*cscale}
Cw_ckb_ref ckb_ref vss {cwire_quad*cscale}
Cw_run_a run_a vss {cwire_quad*cscale}
Cw_run run vss {cwire_quad*cscale}
Cw_sync_mb sync_mb vss {cwire_quad*cscale}
Cw_sync_mk sync_mk vss {cwire_quad*cscale}
Cw_sync_m sync_m vss {cwire_quad*cscale}
Cw_sync sync vss {cwire_quad*cscale}
Cw_sync_sk sync_sk vss {cwire_quad*cscale}
Cw_sync_s sync_s vss {cwire_quad*cscale}
Cw_en_i_mb en_i_mb vss {cwire_quad*cscale}
Cw_en_i_mk en_i_mk vss {cwire_quad*cscale}
Cw_en_i_m en_i_m vss {cwire_quad*cscale}
Cw_en_i en_i vss {cwire_quad*cscale}
Cw_en_i_sk en_i_sk vss {cwire_quad*cscale}
Cw_en_i_s en_i_s vss {cwire_quad*cscale}
Cw_en_q_mb en_q_mb vss {cwire_quad*cscale}
Cw_en_q_mk en_q_mk vss {cwire_quad*cscale}
Cw_en_q_m en_q_m vss {cwire_quad*cscale}
Cw_en_q en_q vss {cwire_quad*cscale}
Cw_en_q_sk en_q_sk vss {cwire_quad*cscale}
Cw_en_q_s en_q_s vss {cwire_quad*cscale}
Cw_en_ib_mb en_ib_mb vss {cwire_quad*cscale}
Cw_en_ib_mk en_ib_mk vss {cwire_quad*cscale}
Cw_en_ib_m en_ib_m vss {cwire_quad*cscale}
Cw_en_ib en_ib vss {cwire_quad*cscale}
Cw_en_ib_sk en_ib_sk vss {cwire_quad*cscale}
Cw_en_ib_s en_ib_s vss {cwire_quad*cscale}
Cw_en_qb_mb en_qb_mb vss {cwire_quad*cscale}
Cw_en_qb_mk en_qb_mk vss {cwire_quad*cscale}
Cw_en_qb_m en_qb_m vss {cwire_quad*cscale}
Cw_en_qb en_qb vss {cwire_quad*cscale}
Cw_en_qb_sk en_qb_sk vss {cwire_quad*cscale}
Cw_en_qb_s en_qb_s vss {cwire_quad*cscale}
Cw_bypb bypb vss {cwire_quad*cscale}
Cw_pass_a pass_a vss {cwire_quad*cscale}
Cw_pass pass vss {cwire_quad*cscale}
Cw_refsync_mb refsync_mb vss {cwire_quad*cscale}
Cw_refsync_mk refsync_mk vss {cwire_quad*cscale}
Cw_refsync_m refsync_m vss {cwire_quad*cscale}
Cw_refsync refsync vss {cwire_quad*cscale}
Cw_refsync_sk refsync_sk vss {cwire_quad*cscale}
Cw_refsync_s refsync_s vss {cwire_quad*cscale}
Cw_refen_mb refen_mb vss {cwire_quad*cscale}
Cw_refen_mk refen_mk vss {cwire_quad*cscale}
Cw_refen_m refen_m vss {cwire_quad*cscale}
Cw_refen refen vss {cwire_quad*cscale}
Cw_refen_sk refen_sk vss {cwire_quad*cscale}
Cw_refen_s refen_s vss {cwire_quad*cscale}
Cw_refgate_x refgate_x vss {cwire_quad*cscale}
Cw_refgate refgate vss {cwire_quad*cscale}
Cw_gate_i_x gate_i_x vss {cwire_quad*cscale}
Cw_gated_i gated_i vss {cwire_quad*cscale}
Cw_out_i_x out_i_x vss {cwire_quad*cscale}
Cw_gi gi vss {cwire_quad*cscale}
Cw_gate_q_x gate_q_x vss {cwire_quad*cscale}
Cw_gated_q gated_q vss {cwire_quad*cscale}
Cw_out_q_x out_q_x vss {cwire_quad*cscale}
Cw_gq gq vss {cwire_quad*cscale}
Cw_gate_ib_x gate_ib_x vss {cwire_quad*cscale}
Cw_gated_ib gated_ib vss {cwire_quad*cscale}
Cw_out_ib_x out_ib_x vss {cwire_quad*cscale}
Cw_gib gib vss {cwire_quad*cscale}
Cw_gate_qb_x gate_qb_x vss {cwire_quad*cscale}
Cw_gated_qb gated_qb vss {cwire_quad*cscale}
Cw_out_qb_x out_qb_x vss {cwire_quad*cscale}
Cw_gqb gqb vss {cwire_quad*cscale}
.ends release
