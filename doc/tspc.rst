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
one fin against a two-fin evaluate stack to keep the dip small. The dip
reaches the first stages only while clk is high, where it can only switch an
nmos off, and the feedback NAND passes only a small bump of it on t. fb itself
is never taken from a p that holds high (see below). The division check saves
only the cell's pins, so the dip and the bump have not been measured with it.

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
Johnson counter (t alone) divides by 8 as well, but it has a second loop of 8
states that a power-up can land in. These figures come from the logic-level
model of the equations in ``tests/test_tspc_logic.py``, which runs with the
unit tests.

For example at ratio 8 the ring p1..p5 runs through 11010, 10010, 10110,
00100, 01101, 01001, 01011, 01010 and back.

Output and fb timing
--------------------

The output flip-flop takes not (p2 or p3), which is high in exactly one state
of every loop, so po is high for one clk cycle and low for the rest. po is
never high across an edge, so it never dips. fb is po through two inverters
(1 and 2 fins), sized for the pfd's input of two 2-fin inverters and wire.
Its rising edge comes from the path clk, yo falling, po rising and two
inverters. Its delay from clk is 21.0 ps at typical, 15.2 ps at the fast
corner and 30.4 ps at the slow corner, and it moves by less than 0.01 ps
over the 27 counted fb edges of the three ratios (fb delay in the results
below).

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
of flip-flop 1 uses 2 fins per device, so that x1 is up in time for the next
edge at the slow corner and 4.2 GHz, where every ratio divides correctly
(results below). The clk pin loads 48 fins. The cell holds 106 devices.

Results
-------

Each figure below is from the schematic (transistors), made with the
division check ``make tspc CORNER=...`` at the corner in the first column,
which passes TSPC_FLAGS on to it (``TSPC_FLAGS="--clk-ghz 1.0 --ratios 9
--counted 2"`` for the 1.0 GHz row and ``TSPC_FLAGS="--clk-ghz 2.25"`` for
the 2.25 GHz row). The clock comes from a 20 ps pulse source through 1 kohm
into the qbuf cell, fb drives two 2-fin inverters and wire, rst is released
12.37 clk periods in, and the division is counted over eight fb periods after
the first two.

==========  =========  =======  ===========  ========  ========  ========  =======
Corner      clk (GHz)  Wrong    Ratio        First fb  fb delay  Power     CPU
==========  =========  =======  ===========  ========  ========  ========  =======
typical     4.2        0 0 0    7.0 8.0 9.0  5 edges   21.0 ps   6.4 uW    103 s
slow        4.2        0 0 0    7.0 8.0 9.0  5 edges   30.4 ps   6.4 uW    119 s
fast        4.2        0 0 0    7.0 8.0 9.0  5 edges   15.2 ps   6.7 uW    102 s
slow_cold   4.2        0 0 0    7.0 8.0 9.0  5 edges   26.1 ps   5.7 uW    129 s
fast_hot    4.2        0 0 0    7.0 8.0 9.0  5 edges   19.2 ps   6.1 uW    137 s
fast_hot    1.0        0        9.0          5 edges   19.2 ps   1.6 uW    97 s
typical     2.25       0 0 0    7.0 8.0 9.0  5 edges   21.0 ps   3.2 uW    232 s
==========  =========  =======  ===========  ========  ========  ========  =======

Power is the cell's own supply at ratio 7 (ratio 9 at 1.0 and 2.25 GHz),
averaged over the counted periods. It leaves out the tap buffer's work on the
clk pin. The fb delay runs from the clk pin's rising edge to fb's, both at half
the supply, averaged over the counted fb edges. CPU is the processor time of
the whole make target. The crossing slow_cold is the slow process at -40 C and
fast_hot the fast process at 125 C, both at 0.665 V. The 1.0 GHz run has
ratio 9 only, with two counted periods. It checks that the dynamic nodes hold
through a long half cycle with the most leakage.

The highest clk at which every ratio divides correctly is 28.0 GHz at typical
(``TSPC_FLAGS="--sweep --clk-ghz 27.2 --step-ghz 0.4 --stop-ghz 30.4"``, four
periods counted, 0.4 GHz steps). At 28.4 GHz ratio 8 divides by 9, and at
30 GHz ratio 7 divides by 8 as well and ratio 9 gives a runt, so the loops
fall back to the longer one when the p3 term comes late (``--clk-ghz 28.4
--counted 4`` and ``--clk-ghz 30.0 --counted 4``). At the slow corner the
limit is 18.4 GHz (the same sweep from 17.2 GHz), with ratio 8 dividing by 9
at 18.8 GHz, which is 4.4 times the 4.2 GHz that the band search needs. These
runs include the qbuf cell as the clock driver, and took 185 s and 212 s of
CPU for the two sweeps.

The release phase was swept at typical with ratio 7 and two counted periods
(``--ratios 7 --counted 2 --release-periods`` from 12.0 to 12.9 in steps of
0.1, then 12.12 to 12.18 in steps of 0.02, about 20 s of CPU each). The first
fb edge came five clk edges after the release at every point but 12.12, where
the release fell in the first flip-flop's setup window and the count was six.
Every fb rise ran rail to rail and no fb edge appeared in reset.

Self-correction from a power-up state off the loop has not been run on
transistors with the division check, which always starts from reset. In the
logic-level model (``tests/test_tspc_logic.py``) every fb period is right from
the 9th, 10th and 14th clk edge at ratios 7, 8 and 9. The slowest start is
p1..p5 = 01110 at ratio 9, which gives fb periods of 2, 3 and 6 cycles before
the first period of 9. The logic must therefore hold rst, or discard counts,
for the first 16 clk cycles after power-up.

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
fb edge soon after power-up in the       reset reaches the output flip-flop only    fb driver's first stage is a NAND of po
whole-loop deck, with fbsync high; the   after six clk edges, so the power-up       and not-rst, so fb is low as long as rst
PFD held dn high until the first         state of the counter made one fb edge      is high; all ratios still divide
reference edge and pulled vctl down                                                 correctly at 4.2 GHz at typical, slow
(cycles bench on the earlier cell,                                                  and fast, first edge 5 cycles after
typical)                                                                            release (make tspc, schematic)
=======================================  =========================================  ==========================================

Not covered
-----------

Mismatch was not run. The divider has no analog matching duty, and the slow
corner still divides at 18.4 GHz. The fb delay's sensitivity to supply noise,
which the jitter budget needs, has not been measured. The power figure leaves
out the clk pin's load on the tap buffer.
