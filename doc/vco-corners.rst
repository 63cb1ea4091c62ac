Oscillator over corners
=======================

The oscillator keeps its architecture: a four-stage pseudo-differential ring
starved on both sides of every node, a unary band DAC of 15 cells, and vtoi
sinking a current that rises with vctl from the header. Three things change.
The cross-coupled pair of each ring node now draws from its own pair of
sources at a quarter of the main ones, a small stack on ra1 breaks the
common-mode latch at start-up, and vtoi compares vctl with a diode instead of
10 uA in 35 kohm. The band DAC and vtoi are resized for the new frequency per
current. The proposed cells are ``build/vco3/proposed`` (bias.sp, vtoi.sp,
vco.sp and the generator vco_cell.py). bias.sp is unchanged.

==========================  ======================  ======================
Item                        Frozen                  Proposed
==========================  ======================  ======================
SCALE (ring and header)     6                       9
ring source, per node       72 fins, shared         108 fins
latch source, per node      none (shares the main)  27 fins
main and latch switches     24 and 12 fins          36 and 18 fins
header diode                576 fins                864 fins
base                        236 fins (1.18 mA)      177 fins (885 uA)
band cell                   12 fins (60 uA)         11 fins (55 uA)
common-mode kick on ra1     none                    two stacks of 12 fins
vtoi reference              10 uA into 35 kohm      3-fin nmos diode
vtoi Rdeg                   2 kohm                  1.5 kohm
==========================  ======================  ======================

Every figure below is schematic (transistors, ASAP7 compact model, wire loads,
two 4-fin injection gates on each of op and on). The runs are kept under
``build/vco3/runs`` and are named in each table.

Why the corners were inverted
-----------------------------

In the frozen ring each node has one pmos and one nmos source, and both the
main switches (gated by the previous stage) and the cross-coupled switches
(gated by the opposite node) hang on them. While ra1 rises, its main pmos
feeds it from the pmos source and its cross-coupled nmos, still held on by
rb1, drains it into the nmos source. Both sources carry the same current, so
the node moves only as fast as the fight is lost, which depends on the switch
thresholds and the sources' output conductance and not on the current. The
supply current is fixed by the sources and hardly moves with the corner, which
is what the band runs showed.

The ring bench (``build/vco3/ringbench.py``) runs the vco cell alone with an
ideal current sunk from the header, nbf at 0 V and the band cells off, and
reads the current in each switch of ra1 through 0 V probes in a copy of the
cell. Frequency per header current, and the mean current in the main pmos and
in the cross-coupled nmos while ra1 rises:

===========================  ========  ======  ========  ==========  =============  ===============
Ring                         Corner    I (mA)  f (GHz)   f/I         main pmos      cross nmos
                                                         (GHz/mA)    rising (uA)    rising (uA)
===========================  ========  ======  ========  ==========  =============  ===============
shared sources (frozen)      slow      1.2     5.361     4.47        56             16
shared sources (frozen)      typical   1.2     3.927     3.27        55             22
shared sources (frozen)      fast      1.2     2.188     1.82        47             25
latch on own sources         slow      1.2     7.586     6.32        65             7
latch on own sources         typical   1.2     6.951     5.79        70             8
latch on own sources         fast      1.2     5.936     4.95        72             9
===========================  ========  ======  ========  ==========  =============  ===============

Runs ``orig_*`` and ``l18_*``, both at the frozen sizes (SCALE 6). The only
difference between the two rings is that the cross-coupled devices of the
second draw from their own sources at a quarter of the main current. In the
frozen ring the cross-coupled nmos returns 29 % of the charging current at
slow and 53 % at fast, and the slow to fast ratio of frequency per current is
2.46 at 1.2 mA and 1.55 at 2.0 mA, so the ring is also strongly nonlinear in
current at fast (1.82 to 2.72 GHz/mA). With its own sources the cross-coupled
nmos takes about a tenth at every corner, the frequency per current nearly
doubles, it moves by at most 12 % between 0.6 and 1.2 mA, and the slow to
fast ratio falls to 1.28. In both rings every node swings rail to rail and the
supply current is 1.68 to 1.70 mA at 1.2 mA at all three corners. The pmos
source node of ra1 never falls below 0.39 V in the frozen ring (0.18 V or more
across the source at slow and 2.0 mA), so the sources stay saturated while
they conduct and are not the cause. What remains of the spread is ordinary
for a current-starved ring, because the swing is the supply (0.665 V slow,
0.735 V fast) and the ring gives less frequency per current at the fast corner
even at equal swing.

The resized ring (SCALE 9, run ``t3_*``) gives these figures:

========  ==================  ==================
Corner    f/I at 0.9 mA       f/I at 1.8 mA
========  ==================  ==================
slow      4.63 GHz/mA         4.09 GHz/mA
typical   4.00 GHz/mA         3.74 GHz/mA
fast      3.31 GHz/mA         3.19 GHz/mA
========  ==================  ==================

Start-up and the common-mode kick
---------------------------------

The shared sources had one use. With both sides of a stage equal, the
cross-coupled pair fights the main pair at equal current and the nodes sit
near mid-rail, where the ring leaves the common-mode state by itself. Once the latch is weaker than the main
path, a node held by its main pair against the latch has no gain, and the
common-mode state (ra1 = rb1 = 0, ra2 = rb2 = vdd and so on) is stable. A
ring with a quarter-strength latch and no kick stayed there for 48 ns at
typical and fast, from both the equal and the mid-rail start, and a
half-strength latch stayed there from the equal start (runs ``start_t2_*`` and
``start_half_typical``).

The fix is a two-device stack on each side of ra1 only. The pmos stack is gated
by ra1 and rb1 and feeds ra1 from its own pmos source, which is idle whenever
ra1 is held low, so it conducts only while ra1 and rb1 are both low. The nmos
stack does the same for both high. In normal operation one gate of each stack
is always off except near the crossing, so the stacks draw current only there.
The kick is drawn from ra1's own sources, so it can never exceed the ring
current. In the common-mode state the middle node of the stack that is off
floats, and at the fast corner with band 15 the operating point then failed
with NaN in every node, as the old decoder's stacked nodes did. Each middle
node is therefore tied to its source node through 1 Mohm (rscale), which
carries under a microampere.

The start-up bench (``build/vco3/startbench.py``) holds pd high with the ring
set either to the common-mode state or to mid-rail on all eight nodes, releases
pd at 2 ns with fast high, and records the first of ten rising edges of op that
repeat within 20 %. Band 7, vctl 0.35 V. Because an exactly symmetric netlist
never leaves a symmetric state, the vco cell carries a fixed-seed threshold
mismatch (seed 1, 15 mV over the square root of the fin count) in these runs.
Most of the delay is the bias waking up through nbf.

========  ===================  ===================
Corner    Common-mode start    Mid-rail start
========  ===================  ===================
slow      42.0 ns              41.8 ns
typical   31.1 ns              31.1 ns
fast      19.8 ns              19.8 ns
========  ===================  ===================

Runs ``start_t7_*``. At the fast corner with band 15 and vctl 0.18 V, the
largest ring current, both starts take 25.5 ns (run ``start_keepb15_fast``). The frozen cells start in 34.8 ns from both states at
typical (run ``start_orig_typical``).

The kick is the only asymmetric part of the ring, and its cost is small. In
the ring bench at typical and 1.2 mA, without mismatch (run
``final_typical``), op and on run at 4.70 GHz with duty cycles of 50.2 and
50.3 %, and each edge of on lies within 0.6 ps of the opposite edge of op.

The limit is 256 ns. Note that with a largest time step of 5 ps the start-up
run aborts at the fast corner with a time step too small on the bias node pb,
at 28 ns with the frozen cells and at 23 ns with an earlier version of the
proposed ring. The bench now uses 2.5 ps, as the band runs do, and every run
above completes with it (the frozen cells start in 28.4 ns at fast on band 15,
run ``start_origb15_fast``).

Fine tune (vtoi)
----------------

The bias unit is n Ut ln(8) / Rref, so I R is proportional to temperature and
the old 10 uA into 35 kohm moved vref with it. vref is now a 3-fin nmos diode
at the unit current. A 2-fin or 3-fin nmos_lvt at about 10 uA sits close to its
zero temperature coefficient, so vref holds within 11 mV over the three
corners and both crossings. Rdeg is 1.5 kohm to give about 1.75 GHz/V with the
new ring. Output of vtoi against a fixed 0.37 V header (``build/vco3/vrefbench.py``,
run ``vref_final``):

========  ===========  ========  ========  ========  =============  =========
Corner    Temp (C)     vref (V)  0.22 V    0.35 V    0.48 V         slope
                                 (uA)      (uA)      (uA)           (uA/V)
========  ===========  ========  ========  ========  =============  =========
typical   25           0.341     215.5     150.5     87.4           424..509
slow      125          0.346     199.7     149.9     99.1           345..401
fast      -40          0.335     235.8     152.3     71.7           531..653
typical   -40          0.338     183.6     117.9     57.9           333..514
typical   125          0.343     256.0     193.9     130.3          435..497
slow      -40          0.344     150.0     96.6      53.6           164..418
fast      125          0.344     338.9     259.6     177.7          560..636
========  ===========  ========  ========  ========  =============  =========

Currents are sourced into itune. With the frozen reference vref was 0.351,
0.407 and 0.297 V at the three corners and 0.271 to 0.468 V with the
crossings (run ``vref_orig``). The output is monotonic with the right sign
from 0.18 to 0.52 V at all seven points.

The output at vctl = vref still follows the bias unit, because the tails are
copies of nbf, but so do the base and the band cells, so the whole header
current moves together and only the frequency scale changes.

Band DAC and band plan
----------------------

The base device is 177 fins (885 uA) and each band cell 11 fins (55 uA). The
step is smaller than before on purpose. With the bias unit PTAT over R, the
band cells keep their current over the named corners while the vtoi slope goes
as 1/R, so the step to span ratio at the slow corner is about 1.25 times the
typical one. A step of 0.27 GHz at a 1.6 GHz/V span gives 0.65 at typical and
0.8 at slow, against a limit of 0.6, and by the same estimate the overlap at
slow would fall to about 20 %. With 12-fin cells the ratio was already about
0.57 at slow band 15 (run ``bands_t5_slow``). With 11-fin cells the worst
ratio is 0.50, at slow band 15. The typical band plan, as the frequency of
band k:

========  ========================  ========================
Cells     At 0.22 V (GHz)           At 0.48 V (GHz)
========  ========================  ========================
before    2.700 + 0.269 k           3.192 + 0.266 k
after     2.711 + 0.187 k           3.191 + 0.183 k
========  ========================  ========================

Frozen figures are from ``build/vco/stage/full_typical``, new ones from run
``bands_t6_typical``, as a straight line through bands 0 and 15.

Results
-------

Band tables, all 16 bands and five vctl points in one ngspice run per corner
(``build/vco3/bandrun.py``, runs ``bands_t6_*``). The script points
``fabricpll.spice.CELLS`` at the candidate cells and calls ``measure_bands``.

=========================  ==========  ==========  ==========
Figure                     slow        typical     fast
=========================  ==========  ==========  ==========
fmin, band 0 at 0.22 V     3.206 GHz   2.711 GHz   2.267 GHz
fmax, band 15 at 0.48 V    6.292 GHz   5.932 GHz   5.347 GHz
smallest overlap           50.0 %      57.2 %      63.9 %
largest step over span     0.50        0.42        0.35
Kvco over the window       1.26..1.61  1.62..1.85  1.84..1.99
3.5 GHz pick               0 (0.406)   3 (0.325)   5 (0.392)
4.0 GHz pick               3 (0.342)   5 (0.395)   8 (0.384)
4.5 GHz pick               6 (0.295)   8 (0.359)   11 (0.376)
=========================  ==========  ==========  ==========

A pick is the band and, in parentheses, the vctl in volts that
``derive`` chooses. Kvco is the band's span over 0.22 to 0.48 V in GHz/V.
Every band is monotonic with the right sign from 0.18 to 0.52 V at every
corner, and band 0 starts at 0.18 V at the fast corner. The slope of each
half of the window (0.22 to 0.35 V and 0.35 to 0.48 V) lies between 1.23 and
2.03 GHz/V over all corners and bands, which is 0.77 to 1.27 times the nominal
1.6 GHz/V.

The corners are no longer inverted, so the two margin targets now sit at the
other corners. At slow, 4.5 GHz is on band 6 at 0.295 V, and band 15 runs
5.92 GHz already at 0.18 V. At fast, band 0 tops out at 2.85 GHz at 0.52 V and
3.5 GHz is on band 5 at 0.392 V. The corner with the highest band 0 is now
slow, where 3.5 GHz lies on band 0 at 0.406 V, and the corner with the lowest
band 15 is fast, where band 15 is at 4.80 GHz at 0.18 V.

These tables were run before the two 1 Mohm ties were added. With them,
bands 0, 7 and 15 at typical give the same figures within 1 MHz (run
``bands_t7_typical``).

Power of vco and vtoi together at typical, at the band picked for 4.5 GHz
(band 8, 4.48 GHz at 0.35 V), is 1.53 mW.

Band cell ramp
--------------

``build/vco3/rampbench.py`` steps the code from 7 to 8 with the ring held off
(itune at vdd) and reads cell 8's gate and the header current. At the fast
corner with slow high the gate reaches 21.5 mV of 355 mV after 399 ns, a
time constant of 6.4 us, and the cell current has not yet moved. With slow low the cell current (58.5 uA) reaches 90 %
in 0.16 ns. Run ``ramp_t6_fast``.

Bias over temperature
---------------------

The bias is unchanged, and its unit is still PTAT over R. Over the named
corners the two cancel (9.9, 10.1 and 10.1 uA at typical, slow and fast), but
at the crossings they add: 6.4 uA at slow and -40 C, 16.8 uA at fast and
125 C (``build/vco3/biasbench.py``, run ``bias_orig``). Every current of the
oscillator is a copy of nbf, so the frequency scale moves with it, and the
proposed cells miss the range at both crossings (bands 0 and 15, runs
``bands_t6x_*``):

==============================  ================  =================
Crossing                        band 0 at 0.22 V  band 15 at 0.48 V
==============================  ================  =================
ss, 0.665 V, -40 C, R C x1.2    2.004 GHz         4.459 GHz
ff, 0.665 V, 125 C, R C x0.8    3.992 GHz         7.954 GHz
==============================  ================  =================

Band 15 reaches only 4.488 GHz at 0.52 V in the cold crossing, and band 0 is
above 3.5 GHz from 0.18 V in the hot one. The unit spreads 2.6 to 1 between
them, more than the 2.2 to 1 that the bands now cover, and a wider range would
need a larger step or a higher Kvco, for which the limits leave no room. A unit that goes as 1/R would hold the
crossings near the named corners, and it would also make the band step and
the vtoi slope track, so the step could return to about 0.25 GHz.

Two ways were looked at. A resistor across the core diode of the beta
multiplier adds a Vgs/R share, but the cell then has a second stable state at
0.9 to 2.8 uA with nb near 0.29 V, at the cold points with 100 kohm and at
every point with 40 kohm, which the present start-up does not see (runs
``bias_rc*``). A Vgs/R cell needs the
sense device's Vgs, a follower's drain-source voltage and a pmos diode in one
branch, about 0.37 + 0.1 + 0.41 V, which does not fit 0.665 V. The bias runs
also suggest that a 2-fin nmos_lvt at 10 uA has a nearly flat Vgs over
temperature (0.365 to 0.368 V from -40 to 125 C at typical, after correcting
the measured nb to 10 uA by n Ut ln of the current ratio), so a low-voltage
Vgs/R built around such a device is the likely way on.

Open items
----------

* A bias unit proportional to 1/R over temperature. Until it exists the band
  table misses the range at both crossings.
* The band plan changed from 0.27 to 0.19 GHz a step, so the quadrature
  divider's tail DAC must follow it.
* The kick on ra1 is the only asymmetric part of the ring. Its effect on the
  duty cycle and on the skew between op and on was measured with injection
  gates only, not with the divider as load.
* The ring's noise with the new latch sources and SCALE 9 has not been
  estimated.
* doc/vco.rst still describes the frozen cells.
