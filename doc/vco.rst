Oscillator, fine tune and bias
==============================

The oscillator is a four-stage pseudo-differential ring in which every stage is
current-starved on both sides. Each of the eight ring nodes has its own pmos
and nmos source (l=40n, 72 fins), so a transition is a constant-current ramp
over the full supply and the frequency follows the control current almost
linearly. The switches are l=20n (24 fins main, 12 fins cross-coupled), because
at l=40n their own delay adds to the ramp and bends the curve at the top bands.
The sources set the current and so carry the flicker noise, which is why they
stay at l=40n.

The control current is summed at the header node (the itune port). The
header is a 576-fin pmos diode, and every ring source mirrors it 1:8. The base
device on nbf (1.18 mA) and the 15 unary band cells (60 uA each) sink current
from it, and vtoi sources a current into it that falls as vctl rises. Every
fin count of the ring, header, base and cells is six times the first cut
(``SCALE`` in ``scripts/vco_cell.py``), which keeps the frequencies and
raises the power to about 1.7 mW at 4.5 GHz for lower phase noise.

Cells
-----

=======  ===========================================  ==========================================
Cell     Ports                                        Function
=======  ===========================================  ==========================================
bias     vdd vss pd fast nb pb nbf                    beta multiplier in weak inversion,
                                                      n Ut ln(8) / Rref, with start-up; nbf is nb
                                                      through 2.5 Mohm and 1.2 pF
vtoi     vdd vss nbf vctl itune                       degenerated nmos pair, vctl against a
                                                      0.35 V reference from nbf and a resistor
vco      vdd vss nbf itune b0 b1 b2 b3 slow op on     starved ring, band DAC, thermometer decoder,
                                                      output buffers
=======  ===========================================  ==========================================

Bias
~~~~

The core is a beta multiplier whose two nmos devices (8 and 64 fins) run in
weak inversion, so the current is n Ut ln(8) / Rref. It rises with temperature
while Rref moves with rscale, and the two nearly cancel over the corners. The
outputs nb and pb are the conventional 2-fin diodes at the unit current.
Operating points of the bias alone (schematic, ``benches/dev`` bias run, 10 uA
mirror into a 2-fin device at 0.35 V):

========  ==========  ========  ========
Corner    Unit (uA)   nb (V)    pb (V)
========  ==========  ========  ========
typical   9.79        0.368     0.289
slow      9.70        0.381     0.229
fast      10.11       0.355     0.336
========  ==========  ========  ========

The nbf filter is 2.5 Mohm and 1.2 pF (3 us at typical, 83 kHz at the fast
corner). An nmos across the resistor is on while fast or pd is high. pd high
pulls nb and the core diode to vss and pb to vdd, and blocks the start-up
pull-up.

Fine tune (vtoi)
~~~~~~~~~~~~~~~~

vtoi compares vctl with vref, a 10 uA copy of nbf in 35 kohm (a resistor of the
filter's kind), through an nmos pair with 2 kohm between the sources and a
160 uA tail from nbf on each side. The reference side's drain current is
mirrored 1:1 into the header, so the net sink from itune rises with vctl by
1/(Rdeg + 2/gm), about 375 uA/V at typical. An nmos pair cannot see vctl
directly at the bottom of the window, because its source would fall below the
tail's knee, so both inputs go through matched pmos followers (256 fins, 5 uA)
that lift them by 0.05 to 0.15 V. The input side drains to vdd, which leaves
the top of the window free of the header's headroom.

The reference is not flat over corners. The bias unit goes as n Ut ln(8) / R,
so vref follows temperature (0.351 V typical, 0.407 V slow, 0.297 V fast),
and each corner's tuning curve is shifted along vctl by that much. Output
current of vtoi alone against a fixed 0.37 V header (schematic,
``build/vco/dbg`` vtoi DC sweep; negative is current sourced into itune):

========  =======  =======  =======  =======  =======  ===============
Corner    0.18 V   0.22 V   0.35 V   0.48 V   0.52 V   slope in window
========  =======  =======  =======  =======  =======  ===============
typical   -223 uA  -208 uA  -156 uA  -106 uA  -93 uA   347..402 uA/V
slow      -227 uA  -216 uA  -176 uA  -135 uA  -123 uA  277..324 uA/V
fast      -217 uA  -198 uA  -132 uA  -69 uA   -54 uA   418..509 uA/V
========  =======  =======  =======  =======  =======  ===============

It is monotonic with the right sign from 0.18 to 0.52 V at all three corners.

Band DAC and ramp
~~~~~~~~~~~~~~~~~

Cell k is a 12-fin l=40n nmos whose gate sits on a 0.1 pF capacitor fed through
100 Mohm from a switched node. That node is either a local copy of nbf (nbd, a
diode carrying 40 uA so that switching cells do not pull it) or vss. With slow
low an nmos shorts the resistor and a cell settles in about a nanosecond. With
slow high the gate, and so the cell current, ramps with 10 us at typical and
6.4 us at the fast corner. The decoder is a thermometer decode of b3 b2 and
b1 b0 built from pass-gate muxes (an AND is a pass gate with a pull-down, an OR
a pass gate with a pull-up). No decoder node sits between two stacked devices,
so every node is driven at every code.

Band measurement
----------------

``fabricpll.bands.measure_bands`` builds one deck with bias, vtoi and vco on
transistors, pd, fast and slow low, and the outputs loaded by the divider (or
by two 4-fin injection gates each until the divider cell exists). The ring is
kicked with ``.ic`` on its eight nodes. Every band is one transient in the same
ngspice run (the band bits are altered between them), and vctl steps through
its points with 0.25 ns of settling and 1.4 ns of measurement each. The frequency of op is taken over the whole periods in each
window. A band with fewer than three rising edges in a window, a run that
stops short, or a curve that is not monotonic in vctl raises an error. The
CPU figure is the ngspice child's CPU time from the kernel's accounting.

Results
-------

Typical corner, schematic, from ``benches/dev/vco_bands.py`` with the cells
as they now stand (run ``build/vco/stage/full_typical``):

=====  ======  ======  ======  ======  ======  ============  ======
Band   0.18 V  0.22 V  0.35 V  0.48 V  0.52 V  Kvco (GHz/V)  P (mW)
=====  ======  ======  ======  ======  ======  ============  ======
0       2.629   2.700   2.945   3.192   3.259          1.89    1.38
1       2.898   2.970   3.218   3.473   3.537          1.93    1.43
2       3.172   3.245   3.490   3.745   3.817          1.92    1.48
3       3.449   3.523   3.779   4.028   4.097          1.95    1.53
4       3.727   3.801   4.055   4.310   4.376          1.96    1.58
5       4.005   4.079   4.332   4.582   4.653          1.93    1.64
6       4.283   4.357   4.607   4.860   4.928          1.93    1.69
7       4.559   4.633   4.878   5.134   5.200          1.93    1.74
8       4.834   4.907   5.158   5.399   5.468          1.89    1.79
9       5.106   5.178   5.425   5.668   5.734          1.88    1.84
10      5.375   5.447   5.689   5.926   5.995          1.84    1.89
11      5.641   5.712   5.949   6.188   6.253          1.83    1.94
12      5.903   5.972   6.206   6.444   6.507          1.82    1.99
13      6.161   6.230   6.459   6.691   6.756          1.77    2.04
14      6.415   6.483   6.715   6.940   7.001          1.76    2.09
15      6.665   6.732   6.959   7.179   7.242          1.72    2.14
=====  ======  ======  ======  ======  ======  ============  ======

Frequencies of op in GHz, power of vco and vtoi together at vctl 0.35 V. The
band plan at typical is 2.70 + 0.27 k GHz at 0.22 V to 3.19 + 0.27 k GHz at
0.48 V. The smallest overlap is 44.0 % of a span, and the search picks band 2
at 0.355 V for 3.5 GHz, band 4 at 0.322 V for 4.0 GHz and band 6 at 0.295 V
for 4.5 GHz. Kvco is 1.72 to 1.96 GHz/V. The power at 4.5 GHz is 1.66 mW. The
run took 288 s of ngspice CPU for 16 bands and 5 points.

Slow and fast corners, schematic, selected bands (runs ``build/vco/stage/a_slow``
and ``a_fast``):

========  =====  ======  ======  ======  ======  ======  ============
Corner    Band   0.18 V  0.22 V  0.35 V  0.48 V  0.52 V  Kvco (GHz/V)
========  =====  ======  ======  ======  ======  ======  ============
slow      0      3.923   3.977   4.182   4.397   4.460   1.62
slow      7      5.688   5.732   5.902   6.083   6.139   1.35
slow      15     7.305   7.341   7.474   7.618   7.659   1.07
fast      13     4.419   4.504   4.789   5.064   5.132   2.16
fast      15     4.932   5.018   5.303   5.579   5.650   2.16
========  =====  ======  ======  ======  ======  ======  ============

At the fast corner band 0 does not start within the 0.8 ns of the first window
at 0.18 V, and its later windows run 1.5 to 2.0 GHz. The slow corner is the
fastest of the three, so the band range cannot be set for the corners yet (see
the failure log).

Design failures met
-------------------

Shared header ring too nonlinear
  A ring whose inverters all sat on one starved header ran 5.6 to 13.5 GHz for
  40 to 200 uA, with the frequency rising as I^0.55. The header voltage rose
  with the current and the cross-coupled pairs fought harder, so the tuning
  gain per band would have fallen by half from band 0 to band 15. Every stage
  got its own pmos and nmos source instead, which swings each node over the
  full supply.

Ring nodes named like band bits
  The second side of the ring was named b1 to b4, which shorted three ring
  nodes to the band inputs b1 to b3 and latched the ring. The ring nodes are
  now ra1..ra4 and rb1..rb4, and the band measurement fails when ngspice
  reports an ``.ic`` on a missing node.

Beta multiplier in strong inversion
  With 2 and 16 fins the core ran in strong inversion, and the unit current was
  13.4 uA at slow and 26 uA at fast. The core devices were widened to 8 and 64
  fins so that the current is PTAT over R, 9.7 to 10.1 uA over the corners.

Ramp capacitors dragged the bias
  With 0.5 pF per cell charged from a 10 uA copy of nbf, a step of three cells
  pulled the other cells' gates down by 60 mV and took tens of nanoseconds. The
  capacitor is now 0.1 pF behind 100 Mohm and the copy carries 40 uA.

Fast corner operating point from band 13 up
  At the fast corner the operating point failed with 13 or more cells on, even
  with an ideal bias and the ring nodes held by sources. The NOR and AOI21
  gates of the old decoder left the node between their two series pmos
  floating whenever both inputs were high (d1m, d5p and d9p from band 13 on).
  At -40 C the off devices leave such a node with a few pS to the rest of the
  circuit, Newton threw it far outside the supply and the compact model
  returned NaN. A 1 Gohm shunt on those three nodes alone made band 13
  converge, and the same shunt on two driven nodes did not. The decoder is now
  built from pass-gate muxes with no stacked nodes, and the bias's NOR (fast or
  pd) became a mux as well. Bands 13 and 15 now simulate at the fast corner.

vtoi offset dominates the corner spread
  The complementary vtoi put a pmos and an nmos on vctl against the rails, and
  their absolute currents moved far more over corners than the band cells, so
  at the fast corner band 0 came out near 1.7 GHz and at the slow corner near
  3.3 GHz. vtoi is now the degenerated pair referenced to nbf described above.

Ring frequency per current inverted over corners
  With the new vtoi the corners are still inverted (slow fastest, fast
  slowest) while the supply current is nearly the same at all three corners
  (2.0 mA at band 0, 3.0 to 3.2 mA at band 15). The ring itself gives less
  frequency per unit of current at the fast corner. A likely cause is the
  cross-coupling: while a node rises, its cross-coupled nmos is still on and
  the equal nmos source current cancels the pmos one, so the transition waits
  for the other side and depends on how strongly the switches conduct. This has
  not been proven by a run.

Open items
----------

* The ring's frequency per current over corners (above) must be fixed before
  the band range can be re-centred for the slow and fast corners.
* Kvco at typical is 1.9 GHz/V against 1.6 GHz/V. Raising Rdeg to about
  2.4 kohm should bring it down, and has not been run.
* The start-up run from the latched common-mode state, and the slow-mode ramp
  and fast switching of a band cell, have not been run.
* Edges of op and on with the scaled ring have not been checked.
