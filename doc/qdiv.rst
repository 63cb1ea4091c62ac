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
so there it acts as a master-slave pair clocked by op and on, whose lock range has no lower
end to speak of. From code 8 up it free-runs (2.04, 2.51 and 2.77 GHz at codes 8, 12 and 15,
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
0.52 V. It then runs one transient per band on the divider alone. The divider is driven by op
and on with 15 ps linear edges through 1.5 kohm each, about the output resistance of the
oscillator's 4-fin output inverter. Every output drives a qbuf and a copy of the release
gate's 1-fin input inverter. nb comes from the bias cell, instanced with pd low and fast low as
in normal operation after its settle, so the bench follows whatever current that cell gives
at the corner.

Each band's transient steps the frequency, with the phase continuous, through these points:

#. the span centre (24 settling cycles),
#. the span's low end, then 1, 3, 6, 10, 15 and 20 % below it, with the frequency at vctl
   0.18 V and 3 % below that fitted in, all in falling order,
#. the span centre again,
#. the high end and the same offsets above it, with the frequency at vctl 0.52 V and 3 %
   above that.

Every step after a centre settles for 8 input cycles and is then judged over 12 input
cycles. A step is locked when i has exactly 6 rising edges in the window and each lies within
0.05 input periods of the same phase against the input's rising edges. The margin at an end is
the largest offset that is locked together with every smaller offset at that end, so the first
step that drops ends the search there. An end that is not locked itself counts as -1 %. The
steps of one band share one transient, so the steps beyond a drop are still simulated, but
they are not judged. A margin of 20 % means that the divider held at every step tried, and it
is then a lower bound of the lock range, not its edge. The bench says so on stderr, and it
names the band and end that set the figure.

The tail DAC must make the current rise with every code, so tail_step_ua is positive in a
healthy divider and falls below zero when the code reaches the tail in the wrong order. It
costs no run of its own.

Before any step is judged, the run must hold every column it writes, finite, with time
rising, and a supply current under 0.1 A. A run that fails any of these stops the bench with
an error, because such a run is a non-physical solution rather than a divider.

========================== ===========================================================
Figure                     Meaning
========================== ===========================================================
margin_pct                 smallest span margin over both ends of every band (0 to
                           20 %, or -1 when a span end does not lock)
compliance_margin_pct      the same beyond the frequencies at vctl 0.18 and 0.52 V (0 or
                           3 %, or -1)
tail_step_ua               smallest rise of the mean supply current (divider, its loads
                           and the bias cell) from one band to the next, over the
                           first centre step's window
bands_cpu_s                ngspice CPU seconds of the band deck
divider_cpu_s              ngspice CPU seconds of the 16 lock transients
========================== ===========================================================

Operating point
~~~~~~~~~~~~~~~

The deck gives the operating point one aid, which adds no leak to the transient, because
.ic holds a node through the operating point only. Stage 1 starts decided by .ic (i at vdd,
ib at 0). At t = 0 op is low and on is high, so stage 1's injection device is off and stage
2's shorts q to qb. Stage 2 is therefore left free, and stage 1's drivers (gated by q and qb
at the same level) hold nothing against the pin. The deck also still writes a .nodeset for
the decode's former middle nodes (row1_s, col1_s, row3_s, col3_s). The present cell has no
such nodes, so ngspice ignores those terms with a warning. The deck carries no shunt, and its
operating point converges at all five corners of the lock (Whole-loop decks, section
Operating points and shunts).

Outside signoff, ``--nominal-bands`` uses the band plan's figures and ``--ends`` reuses a
band table from an earlier run, so the divider can be iterated without remeasuring the
oscillator. ``--startup`` and ``--quality`` run the start-up case and the I/Q and duty check
below.

Results
-------

All figures are from the schematic (transistors). The lock runs use band ends measured on
transistors by the bands deck at the same corner, with this divider as the oscillator's load.
Each corner was run with ``signoff sim signoff/fabricpll.toml qdiv_lock -j 1 --corner CORNER
--at cwire_quad=1.5e-16`` on a shared machine. The --at setting (the nominal wire load) keeps
signoff from running the doubled-wire case of the same bench alongside.

=========== ============ ===================== ============ ============== =====================
Corner      margin_pct   compliance_margin_pct bands_cpu_s  divider_cpu_s  Wall time
=========== ============ ===================== ============ ============== =====================
typical     20 (bound)   3                     902          1430           47 min
slow        20 (bound)   3                     849          1417           47 min
fast        20 (bound)   3                     662          1348           41 min
slow, wires 20 (bound)   3                     683          1285           40 min
=========== ============ ===================== ============ ============== =====================

The last line is the doubled-wire case (``--at cwire_quad=3.0e-16``, row divider_lock_wire2x),
run at the slow corner only.

Every band locked at every step at all three corners, out to 20 % beyond both ends of its span
and 3 % beyond its compliance frequencies, so 20 % is a lower bound of the lock range and not
its edge. The typical, slow and fast runs pinned the floating decode nodes by .ic, the form that the
failures below replace by .nodeset. The two forms differ only in the operating point of nodes
that no device drives. The .nodeset form was run for the doubled-wire case above, for all 16
bands at typical with the band ends of the typical run (``--ends``, 1225 s of divider CPU,
20 % and tail_step_ua 10.89 uA), and at the bands that used to stop (band 11 and 12 at slow,
band 3 at fast), where every step locked as well.

The lock range reaches much further than 20 %. In a design run with steps out to 50 %
(typical, bands 3 and 12, band ends from the run above), both bands held at every step at
both ends.

With the band bits reversed in a copy of the cell (the planted fault, typical, band ends from
the typical run above), every band again locked at every step and margin_pct stayed at 20 %.
Bands 3 and 12, which the fault moves by nine codes, still held out to 50 % at both ends in
the same design run as above. The injection devices are strong enough to clock the ring like a
master-slave pair at any code, so the lock range can't show a wrong tail current.

The supply current does show it. The mean current at each band's centre, read from the same
transients after the runs, is below (uA, bands 0 to 15).

=========== ========================================================================= ============
Run         Supply current                                                            tail_step_ua
=========== ========================================================================= ============
typical     291 302 313 324 335 346 357 368 379 390 401 413 424 435 446 457            10.89
slow        281 292 304 315 326 336 347 358 369 380 390 401 411 421 432 442            10.11
fast        338 349 359 370 381 392 403 414 425 437 448 460 471 483 494 506            10.53
fault       291 367 330 409 317 393 357 435 318 390 356 432 343 416 381 457            -117.13
=========== ========================================================================= ============

The fault row is the typical corner with the band bits reversed.

Output quality at typical (``--quality``, build/qdiv/typical/quality_*, run while nb still
came from an ideal 10 uA source and not rerun since):

=========== ==== ======= ============ ============== ===================== =========
Input       Band I/Q     Duty i, q    Duty at qbuf   Swing                 Power
=========== ==== ======= ============ ============== ===================== =========
3.5 GHz     3    90.0    49.7 %       47.4 %         0.049 to 0.609 V      158 uW
4.0 GHz     5    90.0    49.7 %       47.4 %         0.046 to 0.615 V      174 uW
=========== ==== ======= ============ ============== ===================== =========

The duty at the qbuf output is below the quadrature bench's 47.5 % limit. The qbuf in this deck
drives only its own wire load, so the figure must be rechecked with the release gate and 20 fF.

Start-up at typical (``--startup``, build/qdiv/typical/startup, nb from a ramped ideal
source): the outputs start equal
(i and ib at vdd, q and qb at 0) with nb off and op and on running at 4.0 GHz, and nb comes up
at 10 ns. The rail latches already split the stages before nb came up (nb off leaves them
unstarved), and the divider was locked 5.2 ns after nb came up, well inside 256 ns.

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
#. **Floating decode nodes, second part.** The .nodeset guesses served only the lock bench, and
   any other deck that held the divider at a code with a floating middle node needed a shunt
   on every node. Fix: the decode and the cell terms became pass-gate muxes and every series
   switch pair a single switch, so every node is driven at every code with nb up (section
   Tail DAC). With it the lock deck takes no shunt, and band 10 at the fast corner runs
   through (qdiv_lock bench, ``--bands 10 --nominal-bands``, design run of the cells of commit
   349a8e7).
