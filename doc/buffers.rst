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
output     18      21      edge into 20 fF, and rise and fall delays
                           that match at every corner (qbuf table below)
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
rel lands in the cycle, and stopping takes 1.1 to 2.2 periods (results
below).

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
and both en_i and en_qb are low, which means every phase has stopped. Each
request is two pass-gate ANDs: run passes rel while byp is low and then
while refen is low, and pass passes byp while en_i is low and then while
en_qb is low, with the slave node of each flip-flop as the other select. A
keeper pulls each AND's output low while it is closed, so no node sits
between two devices that are off together. pass goes
through two flip-flops clocked on the fall of ref, and their output refen
opens the reference NAND. When byp falls, refen closes on a fall of ref, and
the phase request is blocked until refen is low. Neither source can therefore
be on while the other is running, and ref starts and stops only while it is
low. At every corner of the results below, the first ref edge reaches the
outputs 8.6 ns after byp rises, and the phases run again 12.5 periods (5.6 ns)
after byp falls, which is acceptable for a register bit.

With rel and byp low every output is held low. At power-up the flip-flops
clear within two cycles of their own clock, and the start-up sequence keeps
rel low far longer than that. A release run with the flip-flops left to the
operating point (``make buffers CORNER=typical BUFFERS_FLAGS=--power-up``,
schematic, 136 CPU seconds) held every output low until the first release and
passed every check of the results below, with the same figures as the run
from cleared flip-flops.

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
from a sensitivity run at the slow corner, where the threshold of each device
role is stepped by 10 mV in turn and scaled to its own sigma
(``make buffer-mismatch CORNER=slow MISMATCH_FLAGS=--sensitivity``,
schematic). The phase nmos of the first NAND turns its threshold offset into
delay through the divider's edge, and is the largest single term. Making it
larger helps only as the square root of its fins, while the load on the
divider grows in proportion.

==============================  ======  ======  =====================================
Gate                            nmos    pmos    Delay sigma of one path, slow
==============================  ======  ======  =====================================
phase NAND (phase, enable)      4 + 4   3 + 3   0.25 ps from the phase nmos
output NAND (gated, refgate)    8 + 8   6 + 6   0.11 ps from the phase pmos
reference NAND                  4 + 4   3 + 3   drives four output NANDs, bypass only
flip-flops, clocks, control     1       1       never in the phase path
==============================  ======  ======  =====================================

With qbuf behind it, the whole path has a delay sigma of 0.37 ps at slow,
which is 0.43 degrees between two paths at 2.25 GHz. The largest qbuf terms
are its predriver nmos (0.20 ps) and output pmos (0.15 ps). The same run
gives a duty-cycle sigma of 0.14 % and took 92 CPU seconds.

Results
-------

Each figure below is from the schematic (transistors), made by
``make buffers CORNER=...``. Its release run drives i, q, ib and qb from four
2.25 GHz quadrature pulse sources with 25 ps edges through 1 kohm, and ref at
250 MHz through 1 kohm. Each divider output carries the divider's own wire
load, and ref, rel and byp carry theirs. Each gated output drives a qbuf into
cload, and each divider output also drives a qbuf into 2 fF, which stands in
for the tspc clk pin on the tap buffer. rel rises at 0.10, 0.50 and 0.80 of
the i cycle and falls at 0.37 and 0.46, and then byp rises and falls with rel
high. The run is 49 ns with a 2 ps maximum step.

The check fails on any output pulse shorter than 0.45 period, any output
excursion that does not swing from 10 to 90 %, any output above 10 % of vdd
before the first release, a start or stop that is not I, Q, Ib, Qb a quarter
period apart (within 5 %), and bypass edges that are not at the ref period.
The make target then exits non-zero, as it does when a simulation fails or a
figure can't be measured. Delay, duty and quarter-period error are averaged
over the last released stretch before byp.

=============================  =========  =========  =========  =========  =========
Figure                         typical    slow       fast       slow_cold  fast_hot
=============================  =========  =========  =========  =========  =========
Glitches or runts              none       none       none       none       none
Start and stop order (7)       pass       pass       pass       pass       pass
Start after rel (periods)      2.00-2.60  2.03-2.63  1.99-2.59  2.02-2.62  2.00-2.60
Stop after rel (periods)       1.14-1.23  1.26-2.17  1.13-1.22  1.25-2.16  1.14-1.23
Delay i to output (ps)         32.5       43.1       25.2       38.1       31.0
Delay spread of 4 paths (ps)   0.03       0.009      0.09       0.03       0.007
Duty cycle added (%)           -0.07      -0.14      -0.04      -0.06      -0.10
Quarter error added (deg)      0.02       0.007      0.08       0.03       0.006
Bypass delay (ps)              44.4       58.1       35.7       51.0       43.6
Power (uW)                     146        131        166        126        142
CPU of the run (s)             260        242        208        165        147
=============================  =========  =========  =========  =========  =========

slow_cold is the slow process at -40 C, and fast_hot the fast process at
125 C and 0.665 V. The CPU seconds (release and qbuf runs together) were
taken while the other cores of the machine were busy with other runs.

The 0.09 ps spread at fast is the time step, not the circuit. The nominal
mismatch run with a 0.5 ps maximum step
(``make buffer-mismatch CORNER=fast MISMATCH_FLAGS="--seeds 0 --max-step 0.5e-12"``,
schematic, 51 CPU seconds) gives four delays within 0.004 ps.

With every quadrature wire load doubled at slow
(``make buffers CORNER=slow BUFFERS_FLAGS=--wire2x``, schematic) every check
still passes. The delay grows to 46.4 ps, the duty cycle added is -0.13 %,
the quarter error added 0.01 degrees, the bypass delay 61.9 ps and the power
137 uW (190 CPU seconds).

Power is the supply of the release gate, the four output qbufs into 20 fF and
the four tap and dummy qbufs into 2 fF, at 2.25 GHz with all phases running.
It leaves out the charge that the divider delivers into the inputs.

The same target runs the qbuf cell on its own, driven by a copy of the output
NAND from a 25 ps pulse source through 1 kohm and loaded by cload, at 2.25 GHz
and at 4.2 GHz (the tap buffer's top rate):

===========================  ==========  ==========  ==========  ==========  ==========
Figure                       typical     slow        fast        slow_cold   fast_hot
===========================  ==========  ==========  ==========  ==========  ==========
Rise, fall 20-80 % (ps)      15.7, 14.6  23.7, 20.5  10.8, 10.6  18.6, 17.5  14.7, 13.5
Delay rise, fall (ps)        20.3, 20.4  28.1, 27.9  15.2, 15.4  23.9, 24.0  19.3, 19.4
Duty cycle added (%)         +0.01       -0.05       +0.04       +0.03       +0.03
Input capacitance (fF)       0.52        0.47        0.61        0.45        0.61
Divider output load (fF)     1.05        0.93        1.23        0.90        1.21
Rail to rail at 4.2 GHz      yes         yes         yes         yes         yes
===========================  ==========  ==========  ==========  ==========  ==========

The input capacitance is the charge drawn on a 25 ps edge, divided by vdd,
and is the same on the rising and the falling edge. The divider output load
(release input and qbuf together) is the charge that each divider output
delivers past its wire load on a rising edge in the release run, and is the
same on all four outputs within 0.1 %. At 4.2 GHz the delays are those at
2.25 GHz within 0.01 ps.

Mismatch
~~~~~~~~

``make buffer-mismatch CORNER=...`` gives every device of the release gate and
the eight qbufs its own threshold offset, drawn with sigma
vt_sigma_1fin/sqrt(nfin) from fixed seeds 1 to 20, and runs ten released
cycles at 2.25 GHz for each seed, after a nominal run without offsets. The
figures are only what these cells add to ideal inputs. The divider's own
error comes on top. The quadrature bench (doc/quadrature.rst) drives the same
cells from the transistor oscillator and divider, whose slower edges make the
cells' share several times larger there.

=================================  ==============  ==============  ==============
Figure (20 seeds, schematic)       slow            typical         slow, wire 2x
=================================  ==============  ==============  ==============
Quarter error added, worst (deg)   0.86            0.79            -0.94
Quarter error added, sigma (deg)   0.47            0.39            0.52
Duty cycle added, range (%)        -0.55 to +0.14  -0.42 to +0.15  -0.56 to +0.17
Duty cycle added, sigma (%)        0.15            0.12            0.16
CPU (s)                            378             361             403
=================================  ==============  ==============  ==============

The wire 2x column has every quadrature wire load doubled
(``MISMATCH_FLAGS=--wire2x``). The worst pair at slow takes under a third of
the 3 degree I/Q limit from these ideal edges. The sigma of
the 20 seeds agrees with the sensitivity run above (0.47 against 0.43
degrees, 0.15 against 0.14 % duty).

Failures met
------------

==========================  ==========================================  ==========================================
What failed                 Cause                                       Fix
==========================  ==========================================  ==========================================
First qbuf, duty and edge   With 3/4 and 12/16 fins it added too much   Output stage 14/17, then 18/21 with a 4/5
                            duty at typical, because the output nmos    predriver.
                            was weak against the pmos, and its slow
                            edge was too long.
First output NAND, duty     With 4/3 fins it added too much duty at     Stack raised to 8 fins against a 6-fin
                            typical, because the stacked nmos fall      pmos.
                            was slower than the pmos rise.
Mismatch at slow            The first sizes took too large a share of   Phase NAND 4/3, output NAND 8/6,
                            the 3 degree limit. The 3-fin phase nmos    predriver 4/5, output stage 18/21.
                            and 3-fin predriver nmos were the largest
                            terms.
Testbench flip-flop state   .ic set only the slave outputs, and the     .ic sets both latches of every
                            open master latch overwrote them at the     flip-flop.
                            first clock edge.
qbuf run wrote no table     A node named gt: ngspice's vector parser    Nodes renamed (gnom, gtap). A missing
                            reads it as an operator, so wrdata failed   table fails the target.
                            with a syntax error that the log check
                            does not catch.
Request stacks floated      run and pass were NOR3 gates. pass's pmos   Both requests became pass-gate ANDs. The
                            stack floated whenever the phases ran       release and mismatch decks then converge
                            (byp low, both enables high), and the       at all five corners with no shunt, and
                            release and mismatch decks' operating       ``make buffers`` gives the table's
                            points failed at slow_cold (the mismatch    figures again at typical and slow_cold
                            deck's at fast as well) without a shunt.    (commit 349a8e7, no failures).
==========================  ==========================================  ==========================================

The figures of the first sizes came from development scripts that are no
longer in the repository, so they are left out here.

Not covered
-----------

The real divider outputs have not yet driven these cells. The bench uses
pulse sources with a 25 ps edge through 1 kohm, and the phase NAND's input
term scales with the divider's real edge time. The tap buffer's load is a
2 fF capacitor for the tspc clk pin (48 fins), and the dummies in the top
level have no load, which changes the dummies' own power but not their input.
Mismatch was not run at fast or at the crossings. Metastability of the
synchronizer was only exercised by rel edges near the sampling instant (0.46
and 0.50 of the i cycle), not by a bisection onto the flip-flop's balance
point. Random jitter of the buffers has not been estimated.
