Oscillator, fine tune and bias
==============================

The oscillator is a four-stage pseudo-differential ring in which every stage is
current-starved on both sides. Each of the eight ring nodes has its own pmos
and nmos source (l=40n, 12 fins), so a transition is a constant-current ramp
over the full supply and the frequency follows the control current almost
linearly. The switches are l=20n (4 fins main, 2 fins cross-coupled), because
at l=40n their own delay adds to the ramp and bends the curve at the top bands.
The sources set the current and so carry the flicker noise, which is why they
stay at l=40n.

The control current is summed at the header node (the itune port). The
header is a 96-fin pmos diode, and every ring source mirrors it 1:8. Three
things sink current from it: a base device on nbf, the 15 unary band cells and
the vtoi cell. A 10 uA band cell therefore moves each stage by 1.25 uA.

Cells
-----

=======  ===========================================  ==========================================
Cell     Ports                                        Function
=======  ===========================================  ==========================================
bias     vdd vss pd fast nb pb nbf                    beta multiplier in weak inversion,
                                                      n Ut ln(8) / Rref, with start-up; nbf is nb
                                                      through 2.5 Mohm and 1.2 pF
vtoi     vdd vss nbf vctl itune                       complementary transconductor on vctl plus a
                                                      10 uA offset sink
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

Band DAC and ramp
~~~~~~~~~~~~~~~~~

Cell k is a 2-fin l=40n nmos whose gate sits on a 0.1 pF capacitor fed through
100 Mohm from a switched node. That node is either a local copy of nbf (nbd, a
diode carrying 40 uA so that switching cells do not pull it) or vss. With slow
low an nmos shorts the resistor and a cell settles in about a nanosecond. With
slow high the gate, and so the cell current, ramps with 10 us at typical and
6.4 us at the fast corner. The decoder is a thermometer decode of b3 b2 and
b1 b0 with NOR, NAND and AOI21 gates.

Band measurement
----------------

``fabricpll.bands.measure_bands`` builds one deck with bias, vtoi and vco on
transistors, pd, fast and slow low, and the outputs loaded by the divider (or
by two 4-fin injection gates each until the divider cell exists). The ring is
kicked with ``.ic`` on its eight nodes. Every band is one transient in the same
ngspice run (the band bits are altered between them), and vctl steps through
its points with 0.25 ns of settling and 1.4 ns of measurement each. The frequency of op is taken over the whole periods in each
window. A band with fewer than three rising edges in a window, or a curve that
is not monotonic in vctl, raises an error.

Results
-------

Typical corner, schematic, from ``benches/dev/vco_bands.py`` (first cut, see
the open items below):

=====  ======  ======  ======  ======  ======  ============  ===========
Band   0.18 V  0.22 V  0.35 V  0.48 V  0.52 V  Kvco (GHz/V)  P (mW)
=====  ======  ======  ======  ======  ======  ============  ===========
0      2.155   2.216   2.465   2.778   2.873   2.16          0.196
1      2.392   2.455   2.708   3.024   3.119   2.19          0.205
2      2.633   2.698   2.954   3.271   3.366   2.20          0.215
3      2.878   2.943   3.200   3.516   3.611   2.21          0.224
4      3.123   3.189   3.447   3.762   3.856   2.20          0.233
5      3.369   3.435   3.693   4.005   4.098   2.19          0.241
6      3.614   3.680   3.936   4.246   4.337   2.18          0.250
7      3.858   3.923   4.178   4.483   4.574   2.16          0.259
8      4.099   4.164   4.416   4.718   4.807   2.13          0.268
9      4.338   4.402   4.652   4.950   5.038   2.11          0.277
10     4.574   4.638   4.885   5.178   5.264   2.08          0.285
11     4.807   4.871   5.114   5.402   5.487   2.04          0.294
12     5.037   5.099   5.340   5.623   5.705   2.02          0.303
13     5.263   5.324   5.560   5.840   5.921   1.98          0.311
14     5.485   5.546   5.778   6.053   6.132   1.95          0.320
15     5.704   5.764   5.992   6.261   6.339   1.91          0.328
=====  ======  ======  ======  ======  ======  ============  ===========

Frequencies of op in GHz, power of vco and vtoi together at vctl 0.35 V. The
lowest band reaches 2.216 GHz at 0.22 V and the highest 6.261 GHz at 0.48 V.
The smallest overlap is 56.8 % of a span, the step is 0.23 to 0.25 GHz, and the
search would pick band 4 at 0.372 V for 3.5 GHz, band 6 at 0.377 V for 4.0 GHz
and band 8 at 0.386 V for 4.5 GHz. The span is 0.50 to 0.56 GHz, so Kvco
(1.91 to 2.21 GHz/V) sits 20 to 38 % above the 1.6 GHz/V target. The run took
281 s of CPU for the 16 bands and 5 points.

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
  At the fast corner the operating point fails to converge with 13 or more
  cells on, with or without the vtoi and the real bias (the ring's operating
  point also fails at band 0 without the ``.ic`` kick). A try that solved every
  operating point at band 0 and raised the bits inside the transient did not
  change the band, and was withdrawn. The cause is still open, so the fast
  corner's table cannot be measured yet.

vtoi offset dominates the corner spread
  The complementary vtoi puts a pmos and an nmos on vctl against the rails.
  Their absolute currents move far more over corners than the band cells do,
  so at the fast corner band 0 came out near 1.7 GHz and at the slow corner
  near 3.3 GHz (first bands-0-and-15 runs). The fine-tune current must be
  referenced to nbf (a degenerated pair with a tail from nbf) before the band
  plan can be set.

Open items
----------

* vtoi redesign against nbf, then the band plan at slow and fast.
* The start-up run from the latched common-mode state has not been made.
* Kvco spread over corners and the window, power at 4.5 GHz.
