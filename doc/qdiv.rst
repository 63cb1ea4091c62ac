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
dac. Cell k = 4m + n is on for code >= k. Row signals (b2 or b3, b3, b2 and b3) and column
signals (b0 or b1, b1, b0 and b1) come from four static gates, and each cell's own switches
form row m+1 or (row m and column n), so no cell needs a gate of its own and the steps stay
monotonic. The dac node sits near 0.35 V, which leaves the 2-fin switches under 20 mV.

The dac diode is mirrored 13:48 into each stage's header and through a 48:48 pmos mirror and
footer diode into each footer, so each stage carries 19 to 39 uA from code 0 to 15.

With slow high the headers' gate (pg) follows dac through 20 Mohm and 0.5 pF, a time constant
of 10 us at typical and 6.4 us at the fast corner, where R and C are both 0.8 times nominal.
With slow low a transmission gate bypasses the resistor, and pg should settle in a few ns
(about 5 kohm into 0.5 pF, a calculation). Neither time constant has been simulated yet.

Lock bench
----------

benches/qdiv_lock.py measures the oscillator's bands on transistors first
(fabricpll.bands.measure_bands, with this divider as the oscillator's load) at vctl 0.18,
0.22, 0.48 and 0.52 V. It then runs one transient per band on the divider alone. The divider
is driven by op and on with 15 ps linear edges through 1.5 kohm each, about the output
resistance of the oscillator's 4-fin output inverter. Every output drives a qbuf and a copy of
the release gate's 1-fin input inverter. nb comes from 10 uA (as 1/R) into the reference
diode, as the bias convention gives it.

Each band's transient steps the frequency, with the phase continuous, through these points:

#. the span centre (24 settling cycles),
#. the span's low end, then 1 % and 3 % below it, and the frequency at vctl 0.18 V and 3 %
   below that, in falling order,
#. the span centre again,
#. the high end, 1 % and 3 % above it, and the frequency at vctl 0.52 V and 3 % above that.

Every step after a centre settles for 8 input cycles and is then judged over 12 input
cycles. A step is locked when i has exactly 6 rising edges in the window and each lies within
0.05 input periods of the same phase against the input's rising edges. The margin at an end is
the largest offset that is locked together with every smaller offset at that end. An end that
is not locked itself counts as -1 %.

========================== ===========================================================
Figure                     Meaning
========================== ===========================================================
margin_pct                 smallest span margin over both ends of every band (0, 1 or
                           3 %, or -1 when a span end does not lock)
compliance_margin_pct      the same beyond the frequencies at vctl 0.18 and 0.52 V (0 or
                           3 %, or -1)
========================== ===========================================================

Outside signoff, ``--nominal-bands`` uses the band plan's figures and ``--ends`` reuses a
band table from an earlier run, so the divider can be iterated without remeasuring the
oscillator. ``--startup`` and ``--quality`` run the start-up case and the I/Q and duty check
below.

Results
-------

All figures are from the schematic (transistors). The lock runs use band ends measured on
transistors by the bands deck at the same corner, with this divider as the oscillator's load.

=========== ============ ===================== ===================================================
Corner      margin_pct   compliance_margin_pct Run
=========== ============ ===================== ===================================================
typical     3            3                     build/qdiv/typical, all 16 bands, 443 s of divider
                                               CPU plus about 325 s for the band deck
slow        not given    not given             build/qdiv/slow, bands 0 to 10 locked at every
                                               step, band 11 stopped at the initial timepoint
                                               (timestep too small), bands 11 to 15 not judged
fast        not given    not given             the band deck found no oscillation at band 0 and
                                               band 2, band 1 locked at every step, band 3
                                               stopped at the first input edge
=========== ============ ===================== ===================================================

Output quality at typical (``--quality``, build/qdiv/typical/quality_*):

=========== ==== ======= ============ ============== ===================== =========
Input       Band I/Q     Duty i, q    Duty at qbuf   Swing                 Power
=========== ==== ======= ============ ============== ===================== =========
3.5 GHz     3    90.0    49.7 %       47.4 %         0.049 to 0.609 V      158 uW
4.0 GHz     5    90.0    49.7 %       47.4 %         0.046 to 0.615 V      174 uW
=========== ==== ======= ============ ============== ===================== =========

The duty at the qbuf output is below the quadrature bench's 47.5 % limit. The qbuf in this deck
drives only its own wire load, so the figure must be rechecked with the release gate and 20 fF.

Start-up at typical (``--startup``, build/qdiv/typical/startup): the outputs start equal
(i and ib at vdd, q and qb at 0) with nb off and op and on running at 4.0 GHz, and nb comes up
at 10 ns. The rail latches already split the stages before nb came up (nb off leaves them
unstarved), and the divider was locked 5.2 ns after nb came up, well inside 256 ns.

Failures met
------------

Each of these was met on the schematic while sizing the cell (prototype decks in
build/qdiv/proto and build/qdiv/dbg).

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
   The lock deck now starts from a decided state (i and q high, ib and qb low) by .ic, and nb
   comes from the reference diode rather than the bias cell. That cleared typical, but the
   same stop remains open at band 3 at the fast corner (at 0.242 ns whatever the initial state,
   nb decoupling, gmin or xmu) and at band 11 at the slow corner (initial timepoint).
#. **Floating decode nodes.** The stop at band 3 (fast) and band 11 (slow) has the same
   cause as the oscillator's decoder failure at the fast corner: the middle node of each
   two-device decode stack (row1_s, col1_s, row3_s, col3_s) is left with only leakage when
   both of its devices are off, which happens for codes with b0 and b1 both high (col1_s)
   and the like. At the corners the operating point then throws that node far outside the
   supply. Fix: a 100 Mohm tie from each middle node to its stack's own rail.
