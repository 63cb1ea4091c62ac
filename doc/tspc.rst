Feedback divider (tspc)
=======================

The feedback divider is a synchronous twisted-ring counter of five true
single-phase-clock (TSPC) flip-flops, all clocked by clk, with a sixth
flip-flop that decodes one state of the ring and drives fb. Nothing in the
cell ripples, so every fb edge is launched by one clk edge through the same
path, and its delay from clk is the same every cycle. The ratio only changes
the feedback into the first flip-flop, and the output decode is the same for
every ratio.

=====  ======  ==================================================================
Port   Dir     Function
=====  ======  ==================================================================
vdd    supply
vss    supply
rst    in      high holds the divider in its reset state, asynchronous to clk
clk    in      divider input from the tap buffer on I, rising edge active
s0     in      ratio select, static
s1     in      ratio select, static
fb     out     high for one clk cycle per output period, rail to rail
=====  ======  ==================================================================

=====  =====  ==========  ==========
s1     s0     Ratio       e1 e2
=====  =====  ==========  ==========
0      0      7           1 0
0      1      8           1 1
1      0      9           0 1
1      1      9           0 1
=====  =====  ==========  ==========

The 11 code is not used by the logic. It decodes to the same feedback as 10,
so it divides by 9.

Flip-flop
---------

Each flip-flop is the nine-device TSPC register: a clocked pmos stage that is
transparent while clk is low (x), a precharged stage that evaluates on the
rising edge (y), and an output stage (p). It inverts, so p after an edge is
the complement of the input before it. The device order in each stack is
chosen against charge sharing:

- In the first stage the clocked pmos sits next to x, so x is cut off from the
  logic while clk is high and can then only fall.
- In the precharged stage the data nmos sits next to y and the clocked nmos at
  the rail, so a y that should stay high never shares charge on the edge.
- In the output stage the clocked nmos sits next to p, so a p that is high
  while clk is low sees no charge sharing.

The known weakness of this register is that a p which stays high across an
edge dips while y is still falling. We keep the output stage's pull-down at
one fin against a two-fin evaluate stack, which holds the dip at 0.21 V at
the fast and slow corners (p4, ratio 9, 4.2 GHz, schematic, a copy of the
check's deck that saves the internal nodes). The dip reaches the first stages
only while clk is high, where it can only switch an nmos off, and it passes
the feedback NAND as a 14 mV bump on t. fb itself is
never taken from a p that holds high (see below).

Counter
-------

With p1 to p5 the flip-flop outputs, each of p2 to p5 takes the previous p
as its input, and the first stage of flip-flop 1 is the complex gate::

  x1 = not (t or (e1 and p3) or (e2 and p2 and p5)),  t = not p4

where e1 = not s1 and e2 = s1 or s0. Because the flip-flops invert, odd and
even stages carry opposite polarity, and this is why one tap (t) needs a
static gate. The three feedback functions were picked by an exhaustive search
at logic level over the 32 states of the ring, so that each ratio has exactly
one loop and every other state falls into it. From any state the loop is
reached within 6 clk cycles at ratios 7 and 8 and within 10 at ratio 9. The plain
Johnson counter (t alone) divides by 8 as well, but it has a second loop that
a power-up can land in.

For example at ratio 8 the ring p1..p5 runs through 11010, 10010, 10110,
00100, 01101, 01001, 01011, 01010 and back.

Output and fb timing
--------------------

The output flip-flop takes not (p2 or p3), which is high in exactly one state
of every loop, so po is high for one clk cycle and low for the rest. po is
never high across an edge, so it never dips. fb is po through two inverters
(1 and 2 fins), sized for the pfd's input of two 2-fin inverters and wire.
Its rising edge comes from the path clk, yo falling, po rising and two
inverters, and its delay from clk is 15.3 ps at the fast corner and 30.8 ps
at the slow corner with a spread under 0.01 ps over 46 cycles (ratio 9,
4.2 GHz, schematic).

Reset
-----

rst goes through an inverter and two TSPC flip-flops clocked by clk, so it is
synchronized before it reaches the counter. The synchronized reset (rsb low)
forces t high through the NAND, which loads zeros into the first stage, and
the ring flushes to 01010 in five edges. That state decodes to po low, so fb
stays low. The synchronizer stages sit idle out of reset (their inputs hold
x low), so they cost no switching power in normal operation.

The reset needs a running clock. fb is held low from the sixth clk edge after
rst rises, and the ring is in its reset state from the eighth. One full fb
pulse can still come out before the sixth edge, because the ring keeps
counting until the reset reaches it. rst must be high for at least eight clk
cycles (4.6 ns at 1.75 GHz), so the logic's fbsync must be held for two
reference cycles, since one reference cycle is only seven clk cycles at
ratio 14.

After rst falls, fb rises on the fifth clk rising edge counted from the first
edge that samples rst low. When rst falls within the first flip-flop's setup
window, that edge misses it and the next one samples it, so the count from
the fall of rst is five or six. The release never gives a runt fb because
fb comes from the output flip-flop, whatever the synchronizer does.

Sizes
-----

All devices are l=20n, because the divider needs speed and has no matching or
noise duty beyond its clk-to-fb delay. Plain first stages are 2-fin pmos
pairs and a 1-fin nmos, the precharged stages a 1-fin pmos and 2-fin nmos,
and the output stages a 2-fin pmos and 1-fin nmos pair. The four-high pull-up
of flip-flop 1 uses 2 fins per device, and x1 is up 78 ps before the next
edge at the slow corner and 4.2 GHz. The clk pin loads 48 fins. The cell
holds 106 devices.

Results
-------

Each figure below is from the schematic (transistors), made with the
division check ``make tspc CORNER=...``, which passes TSPC_FLAGS on to it
(for example ``TSPC_FLAGS="--clk-ghz 1.0 --ratios 9 --counted 2"`` for the
1.0 GHz row). The two crossings were run before they were corners of their
own, with the check's header edited to the same supply and temperature. They
have not been rerun as ``CORNER=slow_cold`` and ``CORNER=fast_hot``.
The clock comes from a 20 ps pulse source through 1 kohm into the
qbuf cell, fb drives two 2-fin inverters and wire, rst is released 12.37 clk
periods in, and the division is counted over eight fb periods after the
first two.

=====================  =========  =========  =============  ========  ========
Run                    clk (GHz)  Wrong      Ratio          First fb  Power
=====================  =========  =========  =============  ========  ========
typical                4.2        0 0 0      7.0 8.0 9.0    5 edges   6.4 uW
slow                   4.2        0 0 0      7.0 8.0 9.0    5 edges   6.3 uW
fast                   4.2        0 0 0      7.0 8.0 9.0    5 edges   6.7 uW
slow, -40 C            4.2        0 0 0      7.0 8.0 9.0    5 edges   5.7 uW
fast, 125 C, 0.665 V   4.2        0 0 0      7.0 8.0 9.0    5 edges   6.0 uW
fast, 125 C, 0.665 V   1.0        0          9.0            5 edges
typical                2.25       0 0 0      7.0 8.0 9.0    5 edges   3.2 uW
=====================  =========  =========  =============  ========  ========

Power is the cell's own supply at ratio 7 (ratio 9 at 2.25 GHz), averaged
over the counted periods. It leaves out the tap buffer's work on the clk pin.
The 1.0 GHz run has ratio 9 only, with two counted periods. It checks that the
dynamic nodes hold through a long half cycle with the most leakage.

The highest clk at which every ratio divides correctly (``--sweep``, four
periods counted) is 28 GHz at typical. At 28.5 GHz ratio 8 divides by 9, and
at 30 GHz ratio 7 divides by 8 as well, so the loops fall back to the longer
one when the p3 term comes late. At the slow corner the limit is 18 GHz, with
the same failure at 19 GHz, which is 4.3 times the 4.2 GHz that the band
search needs. These runs include the qbuf cell as the clock driver.

The release phase was swept over ten points of one clk period at typical
(ratio 7, two counted periods, ``--release-periods`` 12.0 to 12.6). The first
fb edge came five clk edges after the release at eight points, and six at the
two points that fell in the setup window. Every fb rise ran rail to rail and
no fb edge appeared in reset.

Self-correction was run on transistors at typical with copies of the check's
deck, rst held low and the ring started by .ic in the state farthest from the
loop (p1..p5 = 01110 at ratio 9, 11001 at ratio 8). fb settled into ratio 9
by the 14th clk edge and into ratio 8 by the 10th. Before that fb gives short
but full-swing periods (2, 3 and 6 cycles), so the logic must hold rst, or
discard counts, for the first 16 clk cycles after power-up.

Failures met
------------

=======================================  =========================================  ==========================================
What failed                              Cause                                      Fix
=======================================  =========================================  ==========================================
Enable e1 shorted to the stage-2 node    internal node names of flip-flop 1         internal nodes renamed (ym, pm, xm),
of flip-flop 1 in the first netlist      clashed with the ratio enable              found before simulation
fb rising edge during reset, typical     the check also judged the first two edges  fb is judged from the sixth clk edge,
                                         after power-up, before rst has reached     which is when reset has reached fb
                                         the output flip-flop
Operating point fails at fast (gmin and  floating dynamic nodes at -40 C have no    every run powers up from zero with uic
source stepping)                         well-posed DC solution                     under a 100 ps supply ramp
Timestep too small on clkin at fast      qbuf input node had no capacitance but     wire load on clkin and a 2 ps maximum
                                         gates and 1 kohm, and the 4.8 ps step      step
                                         was too coarse
fb edge 0.8 ns after power-up in the     reset reaches the output flip-flop only    fb driver's first stage is a NAND of po
whole-loop deck, with fbsync high; the   after six clk edges, so the power-up       and not-rst, so fb is low as long as rst
PFD held dn high until the first         state of the counter made one fb edge      is high; all ratios still divide
reference edge and pulled vctl down by                                              correctly at 4.2 GHz at typical, slow
36 mV (cycles bench, typical)                                                       and fast, first edge 5 cycles after
                                                                                    release (make tspc, schematic)
=======================================  =========================================  ==========================================

Not covered
-----------

Mismatch was not run. The divider has no analog matching duty, and the slow
corner still divides at 18 GHz. The fb delay's sensitivity to supply noise,
which the jitter budget needs, has not been measured. The power figure leaves
out the clk pin's load on the tap buffer.
