Release gate and phase buffers
==============================

Each divider output (i, q, ib, qb) goes two ways. One branch runs through the
release gate and a qbuf into the 20 fF phase load. The other goes straight
into a second qbuf, which is the tap buffer clocking the tspc on i and an
identical dummy on q, ib and qb. Every divider output therefore sees the same
load, one release input and one qbuf input.

Phase buffer (qbuf)
-------------------

qbuf is two inverters. The output stage is sized for the edge into cload, and
the predriver is a fan-out of about 4.4 below it, which keeps the input small.
The pmos/nmos ratio of each stage was picked so that the rising and falling
delays match, because each output edge passes one nmos fall and one pmos rise
and any difference between the two edges turns directly into duty-cycle error.

=========  ======  ======  ============================================
Stage      nmos    pmos    Reason
=========  ======  ======  ============================================
predriver  4 fins  5 fins  fan-out 4.4, input 0.52 fF at typical
output     18      21      15 to 16 ps edge (20-80 %) into 20 fF at
                           typical, 24 ps at slow, rise and fall delays
                           within 0.35 ps at every corner
=========  ======  ======  ============================================

Release gate
------------

Every output path has the same two NAND gates. The first takes the phase and
that phase's enable, the second combines it with the shared reference path,
so the output is ``phase AND enable OR ref AND refen``. Each edge of the
phase passes one stacked-nmos fall and one pmos rise, the same as in qbuf.

Each enable is a static master-slave flip-flop clocked on the falling edge of
its own phase, so an enable changes only right after its phase has gone low
and has a whole low half cycle to settle before the next rising edge. The
enables form a chain: en_i samples the synchronized request, en_q samples
en_i, en_ib samples en_q and en_qb samples en_ib. Because the phases fall in
the order I, Q, Ib, Qb a quarter period apart, the outputs start and stop in
that order, one quarter period apart. For example, with rel rising just after
i has fallen, the sequence at 2.25 GHz is:

1. the synchronizer flip-flop picks up the request on the next fall of i,
2. en_i follows one period later, and en_q, en_ib and en_qb follow at the
   falls of q, ib and qb, 111 ps apart,
3. the first full pulse of gi comes on the following rise of i, then gq,
   gib and gqb, each a quarter period later.

The first output edge comes 2.0 to 2.6 periods after rel, depending on where
rel lands in the cycle. Stopping works the same way and takes 1.1 to 2.2
periods.

rel is asynchronous, so it goes through a two-flip-flop synchronizer clocked
on the fall of i. The first flip-flop has a whole period to settle before
en_i samples it.

The local clock of every flip-flop comes from a pair of 1-fin inverters on its
phase input, so the flip-flops add the same 2 fins to every divider output.
The i pair clocks two flip-flops and the others one. This only moves the time
at which an enable changes, never an output edge.

Bypass
~~~~~~

With byp high the request into the synchronizer is held low, so the phases
stop in order as above. A second request (pass) rises only when byp is high
and both en_i and en_qb are low, which means every phase has stopped. pass goes
through two flip-flops clocked on the fall of ref, and their output refen
opens the reference NAND. When byp falls, refen closes on a fall of ref, and
the phase request is blocked until refen is low. Neither source can therefore
be on while the other is running, and ref starts and stops only while it is
low. The handover takes about two reference cycles each way (8 ns), which is
acceptable for a register bit.

With rel and byp low every output is held low. At power-up the flip-flops
clear within two cycles of their own clock, and the start-up sequence keeps
rel low far longer than that. A run with the flip-flops left to the operating
point (``benches/dev/buf_release.py --power-up``, typical) held every output
low until the first release and passed every check below.

=====  ======  ===================================================
Port   Dir     Function
=====  ======  ===================================================
vdd    supply
vss    supply
rel    in      high releases the phases, asynchronous
byp    in      high passes ref to all four outputs, asynchronous
ref    in      250 MHz reference
i      in      divider output, 0 degrees
ib     in      divider output, 180 degrees
q      in      divider output, 90 degrees
qb     in      divider output, 270 degrees
gi     out     gated i into its qbuf (gib, gq, gqb likewise)
=====  ======  ===================================================

Sizes
~~~~~

Only the two NANDs of each path carry the phase, so we sized those with care
and left the flip-flops, clocks and control gates at 1 fin. Their sizes come
from a sensitivity run at the slow corner, where each device's threshold was
stepped by 10 mV in turn (``benches/dev/buf_mismatch.py --sensitivity``).
The phase nmos of the first NAND turns its threshold offset into delay
through the divider's edge, and is the largest single term. Making it larger
helps only as the square root of its fins, while the load on the divider
grows in proportion.

==============================  ======  ======  =====================================
Gate                            nmos    pmos    Delay sigma of one path, slow
==============================  ======  ======  =====================================
phase NAND (phase, enable)      4 + 4   3 + 3   0.25 ps from the phase nmos
output NAND (gated, refgate)    8 + 8   6 + 6   0.11 ps from the phase pmos
reference NAND                  4 + 4   3 + 3   drives four output NANDs, bypass only
flip-flops, clocks, control     1       1       never in the phase path
==============================  ======  ======  =====================================

With qbuf behind it, the whole path has a delay sigma of 0.37 ps at slow,
which is 0.43 degrees between two paths at 2.25 GHz. The same run gives a
duty-cycle sigma of 0.14 %.

Results
-------

Each figure below is from the schematic (transistors). The testbench
(``benches/dev/buf_release.py --corner CORNER``) drives i, q, ib and qb from
four 2.25 GHz quadrature pulse sources with 25 ps edges through 1 kohm, and
ref at 250 MHz through 1 kohm. Each gated output drives a qbuf into cload, and
each divider output also drives a qbuf into 2 fF, which stands in for the tspc
clk pin on the tap buffer. rel rises at 0.10, 0.50 and 0.80 of the i cycle
and falls at 0.37 and 0.46, and then byp rises and falls with rel high. The
run is 49 ns with a 2 ps maximum step.

The check fails on any output pulse shorter than 0.45 period, any edge that
does not swing from 10 to 90 %, any output above 10 % of vdd before the first
release, a start or stop that is not I, Q, Ib, Qb a quarter period apart
(within 5 %), and bypass edges that are not at the ref period. Delay, duty
and quarter-period error are averaged over the last released stretch before
byp.

=============================  =======  =======  =======  ==========  ==============
Figure                         typical  slow     fast     slow,       fast, 125 C,
                                                          -40 C       0.665 V
=============================  =======  =======  =======  ==========  ==============
Glitches or runts              none     none     none     none        none
Start and stop order (7)       pass     pass     pass     pass        pass
Delay i to output (ps)         32.5     43.1     25.2     38.1        31.0
Delay spread of 4 paths (ps)   0.03     0.004    0.11     0.04        0.01
Duty cycle added (%)           -0.07    -0.14    -0.04    -0.07       -0.10
Quarter error added (deg)      0.02     0.003    0.09     0.03        0.006
Bypass delay (ps)              44.4     58.0     35.6     51.0        43.5
Power (uW)                     146      131      166      126         142
CPU (s)                        95       109      107      96          94
=============================  =======  =======  =======  ==========  ==============

The 0.11 ps spread at fast is the time step, not the circuit. With a 0.5 ps
maximum step (``benches/dev/buf_mismatch.py --corner fast --seeds 0
--max-step 0.5e-12``) the four delays agree within 0.005 ps.

With cwire_quad doubled at slow (``--wire2x``) every check still passes. The
delay grows to 46.4 ps, the duty cycle added is -0.13 %, the quarter error
added 0.006 degrees, the bypass delay 61.9 ps and the power 137 uW (CPU 102 s).

Power is the supply of the release gate, the four output qbufs into 20 fF and
the four tap and dummy qbufs into 2 fF, at 2.25 GHz with all phases running.
It leaves out the charge that the divider delivers into the inputs.

The qbuf cell on its own (``benches/dev/buf_qbuf.py --corner CORNER``), driven
by a copy of the output NAND and loaded by cload, gives:

=============================  =======  =======  =======
Figure                         typical  slow     fast
=============================  =======  =======  =======
Rise, fall 20-80 % (ps)        15.7,    23.7,    10.8,
                               14.6     20.6     10.6
Delay rise, fall (ps)          20.9,    28.8,    15.7,
                               21.0     28.6     16.0
Duty cycle added (%)           +0.03    -0.06    +0.07
Input capacitance (fF)         0.52     0.47     0.61
Divider output load (fF)       1.05     0.93     1.23
=============================  =======  =======  =======

The input capacitance is the charge drawn on a 25 ps edge, divided by vdd.
The divider output load (release input and qbuf together) comes from the
source current in ``benches/dev/buf_mismatch.py --seeds 0`` and is the same
on all four outputs within 0.1 %. The same qbuf bench at 4.2 GHz
(``--frequency 4.2e9``), the tap buffer's top rate, swings rail to rail into
20 fF at every corner with the same delays.

Mismatch
~~~~~~~~

``benches/dev/buf_mismatch.py --corner CORNER --seeds 20`` gives every device
of the release gate and the eight qbufs its own threshold offset, drawn with
sigma vt_sigma_1fin/sqrt(nfin) from fixed seeds 1 to 20, and runs ten released
cycles. The figures are only what these cells add to ideal inputs. The
divider's own error comes on top.

=================================  ==============  ==============  ==============
Figure (20 seeds)                  slow            typical         slow, wire 2x
=================================  ==============  ==============  ==============
Quarter error added, worst (deg)   0.86            0.79            0.94
Quarter error added, sigma (deg)   0.47            0.39            0.52
Duty cycle added, range (%)        -0.55 to +0.14  -0.42 to +0.15  -0.55 to +0.17
CPU (s)                            230             237             237
=================================  ==============  ==============  ==============

The wire 2x column has cwire_quad doubled (``--wire2x``). The worst pair at
slow takes about a third of the 3 degree I/Q limit, which leaves the rest for
the divider.

Failures met
------------

==========================  ==========================================  ==========================================
What failed                 Cause                                       Fix
==========================  ==========================================  ==========================================
First qbuf, duty and edge   With 3/4 and 12/16 fins it added +0.37 %    Output stage 14/17, then 18/21 with a 4/5
                            duty at typical, because the output nmos    predriver. Duty added is now within
                            was weak against the pmos, and its edges    0.1 % and the slow edge is 24 ps.
                            were 30 ps at slow.
First output NAND, duty     With 4/3 fins it added +0.13 % duty at      Stack raised to 8 fins against a 6-fin
                            typical, because the stacked nmos fall      pmos.
                            was slower than the pmos rise.
Mismatch at slow            The first sizes gave 0.63 degrees sigma     Phase NAND 4/3, output NAND 8/6,
                            and 1.23 degrees worst of 20, too large a   predriver 4/5, output stage 18/21. Worst
                            share of the 3 degree limit. The 3-fin      of 20 is now 0.86 degrees and sigma
                            phase nmos and 3-fin predriver nmos each    0.47 degrees.
                            gave about 0.27 ps per sigma.
Testbench flip-flop state   .ic set only the slave outputs, and the     .ic sets both latches of every
                            open master latch overwrote them at the     flip-flop.
                            first clock edge.
==========================  ==========================================  ==========================================

Not covered
-----------

The real divider outputs have not yet driven these cells. The bench uses
pulse sources with a 25 ps edge through 1 kohm, and the 0.25 ps per sigma of
the phase NAND's input scales with the divider's real edge time. The tap
buffer's load is a 2 fF capacitor for the tspc clk pin (48 fins), and the
dummies in the top level have no load, which changes the dummies' own power
but not their input. Mismatch was not run at fast. Metastability of the
synchronizer was only exercised by rel edges near the sampling instant (0.46
and 0.50 of the i cycle), not by a bisection onto the flip-flop's balance
point. Random jitter of the buffers has not been estimated.
