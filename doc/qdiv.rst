Quadrature divider (qdiv)
=========================

The divider halves the oscillator and gives the four phases I, Q, Ib and Qb. It is a
two-stage differential ring of CMOS inverters. Stage 1 drives i and ib from q and qb (crossed),
and stage 2 drives q and qb from ib and i. An nmos injection device sits across each stage's
outputs: the one across i and ib is driven by the oscillator's op, the one across q and qb by on.
Each device shorts its stage while its input is high, so stage 1 changes state on every op
edge and stage 2 on every on edge, half an oscillator period later. That is a quarter of the
output period, and the ring's own loop (two stages and one crossing) only accepts a 90 degree
step per stage, so I and Q come out in quadrature. The technique is the direct-injection
quadrature divider of Cheema, Mahmoudi and van Roermund, "A 30 to 44 GHz divide-by-2,
quadrature, direct injection locked frequency divider for sliding-IF 60 GHz transceivers"
(SiRF 2010, section II), with the LC tanks replaced by inverter stages.

Ports
-----

======= ====== ===================================================================
Port    Dir    Function
======= ====== ===================================================================
vdd     supply 0.7 V
vss     supply ground
nb      in     bias gate, 10 uA per nmos_lvt l=40n nfin=2
b0..b3  in     band code, the oscillator's
slow    in     high: a code change reaches the tails through a 10 us ramp
injp    in     op from the oscillator, injects stage 1
injn    in     on from the oscillator, injects stage 2
i, ib   out    stage 1 outputs (0 and 180 degrees)
q, qb   out    stage 2 outputs (90 and 270 degrees)
======= ====== ===================================================================

Stages
------

Each stage has its own pmos header and nmos footer (vt1, vb1 and vt2, vb2), and three
inverter pairs hang between them or from the rails:

* drivers (3 fins, l=20n, starved) carry the other stage's state in,
* a starved latch (2 fins, l=20n) regenerates the stage after each injection,
* a rail latch (1 fin, l=40n, on vdd and vss) holds each stage's common mode near the
  inverter threshold.

The rail latch is what keeps the common mode defined. Without it the two stages of a ring with
stacked current sources settle at different common-mode levels while one of them is held by
its injection device, and the plateau that the injection leaves lands on one side of the
load's threshold (see the failures below). It also breaks the equal state that any even ring
can latch in.

The injection devices have 3 fins. The lock range with them is wider than plus or minus 30 %
at bands 0, 4 and 15 at typical, and at band 0 and 15 at the fast and slow corners (prototype
runs of this cell in build/qdiv/proto, schematic). At the low codes the latch is stronger
than the starved drivers and the ring does not oscillate on its own (codes 0 to 4 at typical),
so there it acts as a master-slave pair clocked by op and on. No lower end of its lock range
showed in the runs at typical (section Where the edges lie), but at fast_passives_high the
divider does not divide by two at band 0. From code 8 up it free-runs (2.04, 2.51 and 2.77 GHz at codes 8, 12 and 15,
typical, schematic).

Tail DAC
--------

The tail current follows the band code the same way as the oscillator's band DAC does. A base
mirror of 14 fins (70 uA) and 15 unary cells of 1 fin (5 uA each) sink from the pmos diode at
dac. Cell k = 4m + n is on for code >= k. Its switches form row m+1 or (row m and column n),
so the steps stay monotonic. The row signals (b2 or b3, b3, b2 and b3) and column signals (b0
or b1, b1, b0 and b1) come from pass-gate muxes, as the oscillator's decode does: an AND is a
pass gate with a pull-down and an OR a pass gate with a pull-up. Each (row m and column n)
term is one more AND, which drives a single switch, so no node sits between two devices
that can be off together. For example cell 6 has one switch on b3 and one on a6, which is b1
passed while row1 is high. The dac node sits near 0.35 V, which leaves the 2-fin switches
under 20 mV.

The decode replaced two static NOR and NAND pairs and a switch pair in series for each of
cells 5 to 15, whose middle nodes held only leakage at some codes (see the failures below).
The tail currents and their law stayed as they were. The cell's supply current in a dc
operating point at each code (the divider static, nb from the bias cell, design runs of the
cell of commit 349a8e7 against the one before it) moved by at most 0.1 % of its value:

=========  ====================  ===============  ===========================
Corner     Code 0 to 15 (uA)     Largest change   Smallest step, before/after
=========  ====================  ===============  ===========================
typical    182.6 to 340.0        +0.33 uA         10.02 / 9.91 uA
slow       153.2 to 281.2        +0.40 uA         8.04 / 7.88 uA
fast       226.6 to 423.6        +0.31 uA         12.59 / 12.51 uA
=========  ====================  ===============  ===========================

The largest changes are at the codes where a cell's current now passes one switch in place
of two in series.

The dac diode is mirrored 13:48 into each stage's header and through a 48:48 pmos mirror and
footer diode into each footer, so each stage carries 19 to 39 uA from code 0 to 15.

With slow high the headers' gate (pg) follows dac through 20 Mohm and 0.5 pF, a time constant
of 10 us at typical and 6.4 us at the fast corner, where R and C are both 0.8 times nominal.
With slow low a transmission gate bypasses the resistor, and pg should settle in a few ns
(about 5 kohm into 0.5 pF, a calculation). Neither time constant has been simulated yet.

Lock bench
----------

benches/qdiv_lock.py measures the oscillator's bands on transistors first (the bands deck of
fabricpll.bands, with this divider as the oscillator's load) at vctl 0.18, 0.22, 0.48 and
0.52 V. These give each band's span ends (0.22 and 0.48 V) and compliance ends (0.18 and
0.52 V). It then runs the divider at each band's code and walks the input frequency out past
both span ends until the divider drops, or to the largest step the bench tries.

The divider is held in the state it has in lock. slow is high, so the headers' gate pg sits
behind the 20 Mohm ramp, and the operating point settles it for the static code, as a ramp
that has run its course would. op and on come from two copies of the oscillator's own output
buffer (vco_buffer), each fed by a ring node's ramp: a linear edge over a quarter of the period
(the ring's nodes ramp at constant current over the whole supply in about two of its eight
stage delays) through 1 kohm, with the ring node's and op's wire loads. The buffers have a
supply of their own (vddo), so that i(vdd) reads the divider, its loads and the bias cell. Every
output drives a qbuf, as the tap buffer and its three dummies do in the PLL, and a copy of the
release gate's 1-fin input pair with its wire load. nb comes from the bias cell with pd and
fast low, as in normal operation after its settle.

Sweep run
~~~~~~~~~

One transient for each band walks out on both sides, with the phase continuous throughout:

=========== ============================================== ============ ==============
Segment     Input frequency                                Input cycles Judged cycles
=========== ============================================== ============ ==============
end         the low span end                               6            last 4
sweep       down about 4.4 % a cycle                       4            (slips)
dwell       20 % below the low span end                    10           last 8
return      up about 8 % a cycle to the high span end      4 or 5
end         the high span end                              6            last 4
sweep       up about 3.7 % a cycle                         4            (slips)
dwell       20 % above the high span end                   10           last 8
=========== ============================================== ============ ==============

A window is locked when i has exactly one rising edge every two input cycles and the edges'
phase against the input's rising edges spreads by less than 0.05 input periods. On the way
out the locked phase itself moves (by up to one input period from one edge of an injection
lock range to the other), so the sweep counts as a slip only a move of more than one input
period from the phase at the span end. A side holds when its end and its dwell are locked
and nothing slipped between them. Its margin is then 20 % beyond the span end, and that is a
lower bound: the edge lies further out.

The dwell's window is short beside a whole beat near an edge, but it does not need one. Past
an edge by a frequency excess e (input units), Adler's equation moves the phase at no less
than e input periods a second at any point of the beat, also in the slow part of the slip, so
over n input cycles at f the phase spreads by at least n e / f input periods. Eight cycles see
an excess of 0.63 % past an edge. A whole beat 5 % past an edge takes at most 7.2 input cycles
(typical band ends) and so fits in the window, for a lock range at least as wide as the run
shows it to be. Near an edge the phase also settles slowly after the sweep, so a divider whose
edge lies just beyond a dwell can read as dropped there. That costs a refinement run but
never a wrong figure. In the tests' Adler divider (edges at 2.5 and about 5 GHz, high side) an
edge 1 % past the dwell read as dropped and one 3 % past it held.

Refinement run
~~~~~~~~~~~~~~

A side that drops gets a second transient. It settles at the span end (or at the span centre
when the end itself did not lock), then makes five steps of 8 settling and 40 judged input
cycles, spaced a quarter of the way from there to the frequency where the sweep slipped, the
last one a quarter beyond it. The edge lies between the last step that locks and the first
that does not. The beat of a step that slips is read from the times at which its phase
crosses the odd levels either side of where its window starts, which lie one beat apart
however unevenly the phase moves within a beat. With the first two beating steps, Adler's
relation for an injection-locked divider in input units, ``beat^2 = (f - centre)^2 - half^2``,
gives the lock range's centre and half-width, and so the edge (centre plus or minus half),
which must fall between the last locked step and the first beating one. A step just inside
the edge can still be settling and read unlocked without a beat, which is why the bracket's
outer end is the first beating step. Where the two beats do not fit one range (a divider that
simply stops dividing by two, for example), the middle of the bracket is the edge. The tests
check the method on a divider that obeys Adler's equation with known edges, where it places a
high and a low edge within 0.5 %.

The margin of an edge is its distance beyond the span end in % of that end, and its
compliance margin the same beyond the compliance end. A span end that does not lock gives a
negative margin, and a band that does not lock at its span centre gives -100 %.

Before anything is judged, a run must hold every column it writes, finite, with time
rising, a supply current under 0.1 A, and time out to the end of its stimulus. A run that fails
any of these stops the bench with an error.

========================== ===========================================================
Figure                     Meaning
========================== ===========================================================
margin_pct                 smallest margin beyond a span end, over both ends of every
                           band (row divider_lock, and divider_lock_wire2x with the
                           wire loads doubled)
margin_is_bound            1 when a band end that held to its largest step sets
                           margin_pct, which is then a lower bound
compliance_margin_pct      smallest margin beyond a compliance end (stretch row
                           divider_lock_compliance)
compliance_margin_is_bound the same for compliance_margin_pct
tail_step_ua               smallest rise of the mean supply current (divider, its loads
                           and the bias cell) from one band to the next, over the low
                           span end's window
bands_cpu_s                ngspice CPU seconds of the band deck
divider_cpu_s              ngspice CPU seconds of the lock transients
cpu_s                      the two together
========================== ===========================================================

The bench prints each band end's edge, or the largest step it held, on stderr and in
edges.txt in its run folder, with the band end that sets each figure. steps.txt lists every
judged window with its count, phase spread and beat.

The tail DAC must make the current rise with every code, so tail_step_ua is positive in a
healthy divider and falls below zero when the code reaches the tail in the wrong order. It
costs no run of its own. Each band's current is read at its own low span end, which rises
about 5 % from band to band, so a part of each step is the loads' switching current.

Operating point
~~~~~~~~~~~~~~~

The deck gives the operating point one aid, which adds no leak to the transient, because
.ic holds a node through the operating point only. Stage 1 starts decided by .ic (i at vdd,
ib at 0). At t = 0 op is low and on is high, so stage 1's injection device is off and stage
2's shorts q to qb. Stage 2 is therefore left free, and stage 1's drivers (gated by q and qb
at the same level) hold nothing against the pin. The deck carries no shunt. Every decode and
tail-switch node of the cell is driven at every code (section Tail DAC), and the operating
point converges without a shunt at all five corners of the lock (Whole-loop decks, section
Operating points and shunts).

The transient's step is at most 2.5 ps, or 1/30 of the shortest input period where that is
shorter. Longer steps stopped runs with a time step too small, named at the bias cell's src
node: 6 ps at typical and 4 ps at the fast corner with a shunt, and with no shunt 3 ps stopped
one band or another at the fast corner at both wire loads (bands 14 and 1, then 0 and 1 with
xmu at 0.45, 11 under 1 Tohm, 3 and 7 under gear; development runs of the bench on the merged
cells). The bias cell's nodes held still to five digits up to the stop, so it is the
integration, not a ringing bias loop. With 2.5 ps every band ran through at fast at both wire
loads, at 602 and 610 CPU seconds with the old band runs. The band runs now take the blocks
bench's short plan (fabricpll.bands), which read within 0.07 % of the long plan there.

Outside signoff, ``--nominal-bands`` uses the band plan's figures and ``--ends`` reuses a
band table from an earlier run, so the divider can be iterated without remeasuring the
oscillator. ``--startup`` and ``--quality`` run the start-up case and the I/Q and duty check
below, now also through the oscillator's buffers with slow high.

Results
-------

All figures are from the schematic (transistors). Each run is ``signoff sim
signoff/fabricpll.toml qdiv_lock -j 1 --corner CORNER --at cwire_quad=C`` on the shared
machine under about the load of a whole CI run, with C 1.5e-16 (rows divider_lock and
divider_lock_compliance) or 3.0e-16 (row divider_lock_wire2x). The typical runs are of commit
52a636b, the slow and fast runs of commit 564b95a, which only adds the supply table to
steps.txt.

=========== ====== ========== ===================== ============ =========== ============= =====
Corner      Wires  margin_pct compliance_margin_pct tail_step_ua bands_cpu_s divider_cpu_s cpu_s
=========== ====== ========== ===================== ============ =========== ============= =====
typical     1x     >= 20      >= 17.56              11.27        297         248           544
typical     2x     >= 20      >= 17.56              11.34        283         258           542
slow        1x     >= 20      >= 17.03              8.99         214         204           418
slow        2x     >= 20      >= 17.03              9.09         214         201           415
fast        1x     >= 20      >= 17.61              13.52        261         235           495
fast        2x     >= 20      >= 17.61              13.63        257         234           492
=========== ====== ========== ===================== ============ =========== ============= =====

Every band end held to its largest step in all six runs (32 of 32 each), so no edge lies
within 20 % of a span end, and both figures are lower bounds (margin_is_bound and
compliance_margin_is_bound are 1). The dwells ran from 2.157 GHz (band 0, low side) to
7.086 GHz (band 15, high side) at typical, 2.161 to 6.695 GHz at slow and 2.124 to
7.292 GHz at fast. The phase spread over every judged window stayed under 0.0011 input
periods, against the tolerance of 0.05. The compliance figure is smallest where a compliance
end lies furthest past its span end: band 1's high side at typical and slow (2.1 and 2.5 %
past) and band 0's low side at fast (2.9 %). Doubling the wire loads moved nothing but the
supply current. Every run stayed under the 10 CPU minutes it may take (the highest was
544 s), and about half of each is the band run.

The supply at each band's low span end rose with every code. The smallest rise from one band
to the next was 9.0 uA at slow and 13.5 uA at fast, and the supply ran from 257 to 397 uA
(bands 0 to 15) at slow and from 381 to 589 uA at fast.

Crossings
~~~~~~~~~

Each crossing was run once with the nominal wire loads, ``signoff sim benches/crossings.toml
qdiv_lock -j 1 --corner CORNER --at cwire_quad=1.5e-16`` (commit 564b95a, schematic):

================== ========== ===================== ============ =========== ============= =====
Corner             margin_pct compliance_margin_pct tail_step_ua bands_cpu_s divider_cpu_s cpu_s
================== ========== ===================== ============ =========== ============= =====
slow_cold          >= 20      >= 17.83              9.61         247         246           494
fast_hot           >= 20      >= 17.64              13.20        238         201           439
slow_passives_low  >= 20      >= 17.73              11.24        266         210           476
fast_passives_high stopped in the band run
================== ========== ===================== ============ =========== ============= =====

At the three that ran, every band end held to its largest step (32 of 32), with a phase spread
under 0.0004 input periods. fast_passives_high stopped in the band run, before any divider
run: band 0 at vctl 0.18 V runs at about 1.56 GHz there (0.64 ns periods), so the band run's
first 0.8 ns window held one rising edge of op and fabricpll.bands stopped with "no
oscillation on op". This is the oscillator's range at that pairing (Oscillator and fine tune,
section Crossings, has band 15 at 0.48 V at 3.948 GHz there), which the band run's windows were
not made for, and it stands in the pending list.

At slow_cold the blocks bench had found the divider's supply falling from band 14 to band 15
(qdiv_tail_step_ua -0.78, blocks bench, CI run of commit 6812d76). In lock this bench finds
both bands holding to 20 % on both sides, and the supply at their low span ends rising from
354.15 to 363.76 uA, a step of 9.61 uA, which is the smallest of the run (the steps shrink
slowly from 10.1 uA at the low bands). The fall comes from the band deck, which starts the
divider at its balanced operating point with slow low. A design run of that deck at
slow_cold with v(qi) written out (bands 14 and 15, vctl held at 0.35 V, commit 564b95a) shows
qi sitting at 0.29 to 0.34 V, following op with the divider in its equal state, until 1.6 to
1.9 ns (band 14) and 2.7 to 3.0 ns (band 15), and dividing by two from then on. Once it
divides the supply rises from 337.0 to 346.5 uA from band 14 to 15. With vctl first at 0.22 V,
as in the band runs, band 15 left the equal state only between 3.1 and 3.8 ns, so the blocks
bench's 0.35 V window partly reads the equal state. The tail DAC is sound there, and the
blocks bench's divider reading at slow_cold needs a decided start (as the lock deck's .ic on
stage 1) or a later window. That bench is not changed here, and the item stands in the pending
list.

Leaving the equal state took under 4 ns in these runs. The startup bench, which times the
divider's start from the equal state against the row's 256 ns, has not run at the crossings.

Where the edges lie
~~~~~~~~~~~~~~~~~~~

The bench stops at 20 % because the edges lie much further out. Before the bench took its
final form we swept the divider through the same drive, loads and state (slow high, the
1 Tohm shunt, steps of 2.5 to 2.8 ps) in design runs of 300 input cycles with the frequency
rising or falling geometrically, at typical unless named (schematic, a sweep script not kept
in the repository). The divider divided by
two at every cycle over these ranges, with its phase moving smoothly with the frequency:

============== ================= ============================================
Band           Input frequency   Phase against op's rising edges
============== ================= ============================================
15             2.21 to 24.97 GHz 1.02 to 1.21 input periods
0              3.20 to 44.87 GHz 1.04 to 1.52 input periods
0, slow        3.00 to 19.89 GHz 1.04 to 1.27 input periods
============== ================= ============================================

The reason is in the circuit. op and on are complementary, so one of the two stages is
always shorted by its injection device and the ring can never run on its own. Every input
edge releases one stage, which then regenerates in the direction its drivers give it, as in
a master-slave pair. No lower end showed down to 2.21 GHz at typical, but at
fast_passives_high the divider does not divide by two at band 0. The upper end is the speed
at which a stage released from mid-level can settle, far above the oscillator's top band. Band 0's phase starts to lag above 40 GHz, which the
oscillator never comes near.

The bench's refinement found that end once, in a design run of its own functions
(``refine_plan(3.178, 60.0, "high")`` and ``place_edge`` of fabricpll.qdiv_lock, band 0 at
typical, commit 564b95a, 55 CPU seconds). It locked at 17.4, 31.6, 45.8 and 60.0 GHz and gave
no output edge at 74.2 GHz, so it placed band 0's upper edge at 67.1 GHz, the middle of that
bracket, because an output that stops has no beat to fit. At those frequencies the ring-node
ramps last under 4 ps, which no ring of ours makes, so the figure tells how far the divider
and its buffers reach rather than anything the PLL will meet.

The former figure
~~~~~~~~~~~~~~~~~

The former bench printed 20 % at every corner and wire load (CI run of commit 6812d76, and the
runs this document recorded before), and that was its largest step, so it was a ceiling of the
bench rather than a margin. It stepped 0, 5, 10 and 20 % past each span for 10 input cycles a
step, judged over 6, with slow low (the tail's ramp bypassed) and op and on from ideal sources
with 15 ps edges through 1.5 kohm. A step that short can read a slowly beating divider as
locked, and the figure could not have moved whatever the divider did beyond 20 %. The present
figure is still 20 %, but now as the largest step of a run that would have seen a drop (a phase
criterion that sees 0.4 % past an edge, and the real buffers in the locked state), and the
design runs above found no edge below 19.9 GHz at bands 0 and 15.

With the band bits reversed in a copy of the cell (the planted fault, typical, former bench),
every band also locked at every step. The lock range can't show a wrong tail current, because
the injection clocks the ring at any code. The supply current does show it (the former bench's
mean current at each band's centre, uA, bands 0 to 15):

=========== ========================================================================= ============
Run         Supply current                                                            tail_step_ua
=========== ========================================================================= ============
typical     291 302 313 324 335 346 357 368 379 390 401 413 424 435 446 457            10.89
slow        281 292 304 315 326 336 347 358 369 380 390 401 411 421 432 442            10.11
fast        338 349 359 370 381 392 403 414 425 437 448 460 471 483 494 506            10.53
fault       291 367 330 409 317 393 357 435 318 390 356 432 343 416 381 457            -117.13
=========== ========================================================================= ============

The fault row is the typical corner with the band bits reversed.

Output quality and start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~

These design runs predate the present drive: op and on came from ideal sources through
1.5 kohm with slow low, and they have not been rerun since the options moved to the buffers.

Output quality at typical (``--quality``, build/qdiv/typical/quality_*, run while nb still
came from an ideal 10 uA source):

=========== ==== ======= ============ ============== ===================== =========
Input       Band I/Q     Duty i, q    Duty at qbuf   Swing                 Power
=========== ==== ======= ============ ============== ===================== =========
3.5 GHz     3    90.0    49.7 %       47.4 %         0.049 to 0.609 V      158 uW
4.0 GHz     5    90.0    49.7 %       47.4 %         0.046 to 0.615 V      174 uW
=========== ==== ======= ============ ============== ===================== =========

The duty at the qbuf output is below the quadrature bench's 47.5 % limit. The qbuf in this deck
drives only its own wire load, so the figure must be rechecked with the release gate and 20 fF.

Start-up at typical (``--startup``, build/qdiv/typical/startup, nb from a ramped ideal
source): the outputs start equal (i and ib at vdd, q and qb at 0) with nb off and op and on
running at 4.0 GHz, and nb comes up at 10 ns. The rail latches already split the stages before
nb came up (nb off leaves them unstarved), and the divider was locked 5.2 ns after nb came up,
well inside 256 ns.

Failures met
------------

The first three were met on the schematic while sizing the cell (prototype decks in
build/qdiv/proto and build/qdiv/dbg), the rest in the lock bench.

#. **Stages at different common modes.** With one header and footer shared by both stages, a
   2-fin starved latch and 3-fin injection, the two stages settled at mean levels of 0.365 V
   and 0.276 V at band 4, and the split swapped sides when the initial state was swapped. q
   then had a duty cycle of 26 % at vdd/2 and the buffered I/Q phase was 68 to 80 degrees.
   The cause is the common-mode loop through two inverting stages, which has a gain above one
   while the injection device holds a stage at mid level, with nothing but stacked current
   sources to set each stage's common mode. Separate tails for each stage did not cure it
   (q duty 26 to 28 %). Fix: the rail latch (1 fin, l=40n) in each stage, after which I/Q was
   90.0 degrees and the buffered duty 50.1 % at band 4 and 4.0 GHz.
#. **Divide-by-1 lock.** With a 1-fin injection device the ring locked at the input frequency
   below the band centre, and with 2 fins it fell into that mode 20 % below the centre and
   stayed there. Fix: 3-fin injection devices.
#. **Dead in the equal state.** With a 1-fin starved latch and no rail latch, every output
   sat at 0.51 V with the injection running, which is the equal state of an even ring. A
   1-fin rail latch alone (no starved latch) also died, at 0.42 V after a 10 % step, because
   the injection device damps the only differential gain left. Fix: the 2-fin starved latch
   and the 1-fin rail latch together.
#. **Bench stopped on PWL times.** Edge times printed with seven digits collided late in a
   100 ns run and ngspice stopped with "Timestep too small". Fix: twelve digits.
#. **Bench stopped at the first injection edge.** The operating point leaves the ring balanced
   on its unstable point, and the first op edge stopped the transient at some bands
   ("Timestep too small", trouble at nb or, with the bias cell in the deck, at its pb node).
   The lock deck then started from a decided state (i and q high, ib and qb low) by .ic, with
   nb from an ideal 10 uA source into a reference diode. That cleared typical, but the stop
   stayed at band 3 at the fast corner and at band 11 at the slow corner. See the next two
   items for the causes.
#. **Floating decode nodes.** The stop at band 3 (fast) and band 11 (slow) has the same
   cause as the oscillator's decoder failure at the fast corner: the middle node of each
   two-device decode stack (row1_s, col1_s, row3_s, col3_s) is left with only leakage when
   both of its devices are off, which happens for codes with b0 and b1 both high (col1_s)
   and the like. At the corners the operating point then throws that node far outside the
   supply. A 100 Mohm tie from each middle node to its rail cleared it, but the ties served
   only the simulator, so they were taken out of the cell again. Fix: the lock deck sets just
   the nodes that float at its code to their rail (see Operating point).
#. **Decode pin against a conducting device.** The first form of that fix pinned the floating
   nodes by .ic. With the band bits reversed (the planted fault), the cell floats other nodes
   than the deck expects, and at band 2 (code 4 in the cell) row3_s was held at 0 against a
   conducting nmos. The operating point went to NaN and the transient stopped at the initial
   time point (node pb, typical). A bench that stops like this fails its row for a reason
   that has nothing to do with the lock range. Fix: a .nodeset in place of the .ic, after
   which that band ran and locked at every step.
#. **Pins against a conducting device.** With the ties, the slow corner still stopped at band
   12 with "Timestep too small" at the initial time point, naming nb. The old .ic held q and
   qb 0.665 V apart while on is high and stage 2's injection device shorts them, and it set i
   against the drivers gated by that q. The clamped operating point drew -1e7 A from vdd at
   t = 0, and the first step failed. Fix: only stage 1 is pinned (its injection input is low at
   t = 0), and the bench now fails on a non-finite or non-physical supply current rather than
   judging such a run. Slow band 12 then locked at every step.
#. **Ideal bias source.** nb came from an ideal 10 uA/rscale source, which gives 8.3 uA at slow
   and 12.5 uA at fast whatever the bias cell does. Fix: the bias cell itself gives nb. With the
   two fixes above, its pb node no longer stops the transient.
#. **Margin capped at the largest step.** With steps of 0, 1 and 3 % the figure could not
   exceed 3 %, so it said nothing about how far the lock range reaches. Fix: steps out to 20 %,
   with the first drop ending the search at that end.
#. **Band 10 stopped at the fast corner after the nbf change.** With the bias cell's nbf
   low-pass at 10 Mohm and 15 pF (a jitter attempt, doc/noise.rst), band 10 at the fast corner
   stopped at 2.3 ns with "Timestep too small" at node vdd, under the 1 Tohm shunt. A halved
   step stopped as well, the former bias cell ran through, and method=gear stopped at the
   first point. Fix: the lock deck takes the 10 Gohm shunt of the band decks, under which the
   same deck runs through. nbf feeds nothing in the lock deck.
#. **Margin still the bench's ceiling.** Steps out to 20 % of 10 input cycles each, with slow
   low and op and on from ideal sources through 1.5 kohm, printed 20 % at every corner and
   wire load. Every step held, so the figure was the largest step, and a step that short
   could not have seen a slowly beating divider. Fix: the present bench, with the divider in
   its locked state behind the oscillator's own buffers, a dwell judged by a phase criterion
   that sees 0.4 % past an edge, and an edge placed by the beat when a side drops.
#. **Lock runs stopped at the bias cell's src node.** With the buffers in the deck, steps of
   6 ps and more stopped the run at the first buffer edge with "Timestep too small" (bands 0
   and 5, typical). At the fast corner 4 ps stopped band 0, and 3 ps stopped band 1 under the
   1 Tohm shunt, first at a jump of 50 % in frequency from the low side's dwell to the high
   span end, then, with the jump replaced by a glide, at a buffer edge in the high dwell. Fix:
   steps of at most 3 ps, the glide, and for a time the 10 Gohm shunt, under which fast band 1
   ran through. The shunt went again with the next fix.
#. **Floating decode nodes, second part.** The .nodeset guesses of the lock deck's middle nodes
   served only that deck, and any other deck that held the divider at a code with a floating middle node needed a shunt
   on every node. Fix: the decode and the cell terms became pass-gate muxes and every series
   switch pair a single switch, so every node is driven at every code with nb up (section
   Tail DAC). With it the lock deck takes no shunt, and band 10 at the fast corner runs
   through (qdiv_lock bench, ``--bands 10 --nominal-bands``, design run of the cells of commit
   349a8e7).

The lock runs' first step
-------------------------

Each band's lock run now starts at a 3 ps largest step, and a run that stops with a time step
too small goes again at 2.5 ps. ``signoff sim`` of the bench (development runs, two at a time,
working tree after commit 1ed645e) printed the same margins as the CI run of commit 1ed645e
(20 % held at every band end, 17.72 % at typical and 17.58 % at fast at the compliance ends)
in 485 and 494 CPU seconds at typical (1x and 2x wire) and 548 and 519 s at fast, where three
of the 32 lock runs at 1x wire went again at 2.5 ps (``fine_step_runs``). The first try
missed ngspice's exit code 1 on a stopped transient, because the reason stands only in the
run's log; the bench now reads the log.

Run length and saved vectors
----------------------------

The sweep run was later shortened, and the lock decks now keep only the four vectors they
write. Every window still has two settling cycles ahead of it, but the ends judge 4 cycles
(was 6), the dwells 8 (was 12), and the sweeps take about 4 % a cycle in 4 cycles (was 5 and
6). That makes each run a quarter shorter, with the same largest step, for example band 0 at
typical from 21.5 to 16.2 ns and from 7921 to 5949 time points. Keeping every node and branch
had cost about a fifth more CPU for the same points (band 0 at typical, 43.2 against
35.8 CPU s, run side by side, with an identical table).

We also tried a 4 ps first step at the fast corner (bands 0 and 1, the nominal band ends). Both
runs stopped with a time step too small, band 0 at 15.2 ns (node nb, the first cycle after the
return glide) and band 1 at 12.0 ns (xbias.src, the first cycle of the glide). A 4 ps first
step would therefore send many runs again at 2.5 ps, and the 3 ps step stayed.

``signoff sim`` of the bench before and after (development runs, one bench at a time beside
other benches on the shared machine, working tree after commit 57d1953, schematic):

======= ====== ============ ============= ========== ===================== ============
Corner  Wires  Time points  divider_cpu_s margin_pct compliance_margin_pct tail_step_ua
======= ====== ============ ============= ========== ===================== ============
typical 1x     90794        480           >= 20      >= 17.72              10.99
typical 2x     90794        479           >= 20      >= 17.72              11.07
typical 1x     68174        337           >= 20      >= 17.69              11.01
typical 2x     68172        306           >= 20      >= 17.69              11.10
fast    1x     68022        321           >= 20      >= 17.63              13.31
fast    2x     68076        324           >= 20      >= 17.63              13.41
slow    1x     69704        283           >= 20      >= 17.07              8.82
slow    2x     69704        270           >= 20      >= 17.07              8.91
======= ====== ============ ============= ========== ===================== ============

The first two rows are the bench before the change, the others after it. Every band end held to
its largest step in every run, with a phase spread under 0.0005 input periods, and no lock run
went again at 2.5 ps (three had at fast before, see above). The divider's CPU fell by 30 and
36 % at typical, from a quarter fewer points and less work per point. The machine's load moved
between the runs, so the time points are the firmer figure. The fast and slow corners were run
only after the change. Their stimulus is a quarter shorter than the former plan's would be for
the same band ends (178 against 238 ns over the 16 runs at fast, 183 against 245 ns at slow).

The compliance figure is set by the band ends alone once every end holds, and it moved with
the band runs, which changed between the two typical runs (fabricpll.bands). The supply at
each band's low span end moved by at most 0.05 uA with the shorter window.
