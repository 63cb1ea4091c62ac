Oscillator, fine tune and bias
==============================

The oscillator is a four-stage pseudo-differential ring in which every node is
current-starved on both sides. A pmos header diode (the itune node) sets the
ring current, and every ring source mirrors it. A base device and a unary band
DAC of 15 cells sink current from the header, and vtoi sources into it a
current that falls as vctl rises. The bias cell makes the 10 uA unit that every one of these
currents copies, through the filtered gate nbf.

The three cells are cells/bias.sp, cells/vtoi.sp and cells/vco.sp, all written
by hand. The vco cell was first written by a script, which has been retired, so
the cell file is now its only source.
Every figure in this note is schematic (transistors, ASAP7 compact model,
wire loads, and op and on loaded by two 4-fin injection gates each). The runs
that made them are named next to each table. They are development runs kept
in the uncommitted build/vco and build/vco3 folders, and their benches are
not part of the repository.

Ports
-----

=====  =======  ======  =========================================================
Cell   Port     Dir     Function
=====  =======  ======  =========================================================
bias   vdd      supply  0.7 V (0.665 V slow, 0.735 V fast)
bias   vss      supply  ground
bias   pd       in      high: power-down, nb and the core diode to vss, pb to vdd
bias   fast     in      high: shorts the nbf filter resistor for bias settling
bias   nb       out     nmos gate, 10 uA per nmos_lvt l=40n nfin=2
bias   pb       out     pmos gate, 10 uA per pmos_lvt l=40n nfin=2
bias   nbf      out     nb through 2.5 Mohm and 1.2 pF
vtoi   vdd      supply  0.7 V
vtoi   vss      supply  ground
vtoi   nbf      in      filtered bias gate
vtoi   vctl     in      fine tune, 0.22 to 0.48 V in normal operation
vtoi   itune    out     current into the header, falls as vctl rises
vco    vdd      supply  0.7 V
vco    vss      supply  ground
vco    nbf      in      filtered bias gate
vco    itune    inout   header node, shared with vtoi
vco    b0..b3   in      band code, 0 to 15
vco    slow     in      high: a code change reaches the band cells through a 10 us ramp
vco    op, on   out     ring outputs (ra4 and rb4 through two inverters)
=====  =======  ======  =========================================================

Ring
----

The two sides of the ring are ra1..ra4 and rb1..rb4, and the crossing feeds
rb4 into ra1 and ra4 into rb1. Each node has a main pmos and nmos source
(l=40n) and a pair of main switches (l=20n) gated by the previous node, so an
edge is a constant-current ramp over the full supply and the frequency follows
the header current almost linearly. The sources stay at l=40n because they set
the current and carry the flicker noise. The switches are l=20n, because at
l=40n their own delay adds to the ramp and bends the curve at the top bands.

The cross-coupled pair of each node (gated by the node on the other side) has
its own pmos and nmos source at a quarter of the main ones. This is what holds
the bands over corners. When the latch shared the main sources, its nmos
drained a rising node with the same current the pmos fed it, and the edge then
waited on the switch thresholds instead of the current (see Design failures
met).

=========================  ======  =====  =====================================
Device                     Fins    l      Note
=========================  ======  =====  =====================================
header diode (itune)       864     40n    8 times one ring source
nbr copy and diode         108     40n    gate for the nmos sources
main source, per node      108     40n    pmos on itune, nmos on nbr
latch source, per node     27      40n    a quarter of the main source
main switch                36      20n    gated by the previous node
latch switch               18      20n    gated by the opposite node
kick stack device on ra1   12      20n    two devices per stack, one stack per rail
first buffer               4       20n    light load on ra4 and rb4
second buffer              8       20n    drives the divider's injection gates
=========================  ======  =====  =====================================

All ring and header fin counts are nine times those of the first sizing. The
frequencies stay the same while the power, and so the phase-noise headroom,
grows with the factor.

With a latch weaker than the main path, the common-mode state (ra1 = rb1 = 0,
ra2 = rb2 = vdd and so on) is stable, because a node held by its main pair has
no gain against the latch. A two-device stack on each side of ra1 breaks it.
The pmos stack is gated by ra1 and rb1 and feeds ra1 from ra1's own main pmos
source, which is idle while ra1 is low, so it only conducts while ra1 and rb1
are both low. The nmos stack does the same for both high. In normal operation
one gate of each stack is off except near the crossing of the two sides. The
kick is drawn from ra1's own sources and so can never exceed the ring current.
The middle node of each stack is tied to its source node through 1 Mohm
(scaled by rscale, under 1 uA), because a floating middle node made the
operating point fail at the fast corner.

The kick is the only asymmetric part of the ring, and its cost is small. With
the ring bench at typical and 1.2 mA, without mismatch, op and on run at
4.70 GHz with duty cycles of 50.2 and 50.3 %, and each edge of on lies within
0.6 ps of the opposite edge of op (run ``final_typical``, schematic).

Frequency per header current of the ring alone, with an ideal current sunk
from the header, nbf at 0 V and the band cells off (runs ``t3_*``,
schematic):

========  ==================  ==================
Corner    f/I at 0.9 mA       f/I at 1.8 mA
========  ==================  ==================
slow      4.63 GHz/mA         4.09 GHz/mA
typical   4.00 GHz/mA         3.74 GHz/mA
fast      3.31 GHz/mA         3.19 GHz/mA
========  ==================  ==================

The remaining spread is ordinary for a current-starved ring. The swing is the
supply (0.665 V slow, 0.735 V fast), and the ring gives less frequency per
current at the fast corner even at equal swing.

Header and band DAC
-------------------

The header is an 864-fin pmos diode, and each ring source mirrors it 1:8. The
base device on nbf is 177 fins (885 uA) and sets band 0 together with the
vtoi offset. Each band cell is an 11-fin l=40n nmos (55 uA), which moves each
ring source by about 6.9 uA. Cell k is on for codes k and above, so the steps
are monotonic by construction.

Each cell's gate sits on 0.1 pF and is fed through 100 Mohm from a switched
node d_k, which is either nbd or vss. nbd is a local copy of nbf (an 8-fin
diode carrying 40 uA), so switching cells do not pull nbf. With slow low, an
nmos shorts the 100 Mohm and a cell settles in about a nanosecond. With slow
high the gate ramps with a time constant of 10 us at typical and 6.4 us at the
fast corner, where R and C are both 0.8 times nominal.

The decoder is a thermometer decode of b3 b2 and b1 b0 built from pass-gate
muxes. An AND is a pass gate with a pull-down, and an OR is a pass gate with a
pull-up. No decoder node sits between two stacked devices, so every node is
driven at every code. For example, cell 5 is enabled by (b3 b2 >= 2) or
((b3 b2 >= 1) and (b1 b0 >= 1)), and cell 8 is switched by b3 itself.

Fine tune (vtoi)
----------------

vtoi compares vctl with vref through an nmos pair (1024 fins each, weak
inversion) with Rdeg = 1.5 kohm between the sources and a 160 uA tail from
nbf on each side. The reference side's drain current is mirrored 1:1 into the
header (384-fin pmos pair), so the net sink from itune rises with vctl by
about 1/(Rdeg + 2/gm). An nmos pair cannot take vctl directly at the bottom of
the window, because its source would fall below the tail's knee, so both
inputs go through matched 256-fin pmos followers at 5 uA that lift them by
0.05 to 0.15 V. The input side drains to vdd, which leaves the top of the
window free of the header's headroom.

vref is a 3-fin nmos diode at the 10 uA unit. A 2-fin or 3-fin nmos_lvt at
about 10 uA sits close to its zero temperature coefficient, so vref holds
within 11 mV over the three corners and both crossings.

Output of vtoi alone against a fixed 0.37 V header, current sourced into
itune (run ``vref_final``, schematic):

========  =========  ========  ========  ========  ========  =========
Corner    Temp (C)   vref (V)  0.22 V    0.35 V    0.48 V    slope
                               (uA)      (uA)      (uA)      (uA/V)
========  =========  ========  ========  ========  ========  =========
typical   25         0.341     215.5     150.5     87.4      424..509
slow      125        0.346     199.7     149.9     99.1      345..401
fast      -40        0.335     235.8     152.3     71.7      531..653
typical   -40        0.338     183.6     117.9     57.9      333..514
typical   125        0.343     256.0     193.9     130.3     435..497
slow      -40        0.344     150.0     96.6      53.6      164..418
fast      125        0.344     338.9     259.6     177.7     560..636
========  =========  ========  ========  ========  ========  =========

The output is monotonic with the right sign from 0.18 to 0.52 V at all seven
points. At vctl = vref it still follows the bias unit, because the tails copy
nbf, but so do the base and the band cells. The whole header current moves
together and only the frequency scale changes.

Bias
----

The core is a beta multiplier whose two nmos devices (8 and 64 fins) run in
weak inversion, so the unit is n Ut ln(8) / Rref with Rref = 7 kohm. It rises
with temperature while Rref moves with rscale, and over the named corners the
two nearly cancel. The outputs nb and pb are the conventional 2-fin diodes at
the unit current. A weak start-up pulls pb down while nb is near vss. With pd
high, nb and the core diode are pulled to vss, pb to vdd, and the start-up is
cut off.

nbf is nb through 2.5 Mohm and 1.2 pF (3 us at typical, 83 kHz at the fast
corner). An nmos across the resistor is on while fast or pd is high. The
(fast or pd) term is a mux, like the band decoder, so that no stacked node
floats.

==================  ==========  ========  ========
Corner              Unit (uA)   nb (V)    pb (V)
==================  ==========  ========  ========
typical             9.9         0.368     0.289
slow                10.1        0.381     0.229
fast                10.1        0.355     0.336
slow, -40 C         6.4
fast, 125 C         16.8
==================  ==========  ========  ========

The unit current is from run ``bias_orig``, and nb and pb from runs
``bias_typical``, ``bias_slow`` and ``bias_fast`` (10 uA mirrored into a
2-fin device at 0.35 V), all schematic. At the crossings the temperature and
resistor terms add instead of cancelling, which is the main open item below.

Band measurement
----------------

``fabricpll.bands.measure_bands`` builds one deck with bias, vtoi and vco on
transistors, pd, fast and slow low, and the outputs loaded by the divider's
injection gates. The ring is kicked with ``.ic`` on its eight nodes. Every
band is one transient in the same ngspice run (the band bits are altered
between them), and vctl steps through its points with 0.25 ns of settling and
1.4 ns of measurement each. The frequency of op is taken over the whole
periods in each window. A band with fewer than three rising edges in a window,
a run that stops short, an ``.ic`` on a missing node, or a curve that is not
monotonic in vctl raises an error. ``derive`` then picks, for each target, the
band and vctl that lock it nearest the middle of the window. The CPU figure is
the ngspice child's CPU time from the kernel's accounting.

Results
-------

Band figures per corner, all 16 bands and five vctl points in one ngspice run
per corner (runs ``bands_t6_slow``, ``bands_t6_typical`` and
``bands_t6_fast``, schematic):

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
ngspice CPU                314 s       337 s       324 s
=========================  ==========  ==========  ==========

A pick is the band and, in parentheses, the vctl in volts. Kvco is a band's
span over 0.22 to 0.48 V in GHz/V. Every band is monotonic with the right
sign from 0.18 to 0.52 V at every corner. The slope of each half of the
window (0.22 to 0.35 V and 0.35 to 0.48 V) lies between 1.23 and 2.03 GHz/V
over all corners and bands, which is 0.77 to 1.27 times the nominal 1.6 GHz/V.

Frequency of op in GHz at the two window edges, from the same runs:

=====  =======  =======  =======  =======  =======  =======
Band   slow     slow     typical  typical  fast     fast
       0.22 V   0.48 V   0.22 V   0.48 V   0.22 V   0.48 V
=====  =======  =======  =======  =======  =======  =======
0      3.206    3.624    2.711    3.191    2.267    2.780
1      3.413    3.821    2.911    3.386    2.448    2.959
2      3.615    4.017    3.110    3.576    2.628    3.146
3      3.816    4.218    3.306    3.778    2.808    3.322
4      4.011    4.408    3.501    3.966    2.985    3.498
5      4.205    4.594    3.692    4.154    3.162    3.671
6      4.394    4.777    3.883    4.338    3.338    3.844
7      4.581    4.956    4.071    4.521    3.513    4.014
8      4.764    5.133    4.258    4.703    3.686    4.186
9      4.945    5.308    4.442    4.882    3.858    4.355
10     5.122    5.479    4.625    5.061    4.030    4.523
11     5.297    5.646    4.805    5.244    4.201    4.690
12     5.468    5.813    4.985    5.418    4.369    4.856
13     5.637    5.976    5.161    5.591    4.538    5.022
14     5.801    6.135    5.337    5.762    4.703    5.185
15     5.963    6.292    5.510    5.932    4.869    5.347
=====  =======  =======  =======  =======  =======  =======

The typical band plan is 2.711 + 0.187 k GHz at 0.22 V and 3.191 + 0.183 k GHz
at 0.48 V, as a straight line through bands 0 and 15. The highest band 0 is
now at the slow corner, where 3.5 GHz lies on band 0 at 0.406 V, and the
lowest band 15 at the fast corner, where band 15 runs 4.80 GHz at 0.18 V. At
slow, band 15 already runs 5.92 GHz at 0.18 V. At fast, band 0 tops out at
2.85 GHz at 0.52 V.

These runs predate the two 1 Mohm ties on the kick stacks. With the ties,
bands 0, 7 and 15 at typical give the same figures within 1 MHz (run
``bands_t7_typical``, schematic). Power of vco and vtoi together at typical on
band 8 at 0.35 V (4.48 GHz, the 4.5 GHz pick) is 1.53 mW (run
``bands_t6_typical``, schematic).

Start-up
~~~~~~~~

The start-up bench holds pd high with the ring set either to the common-mode
state or to mid-rail on all eight nodes, releases pd at 2 ns with fast high,
and records the first of ten rising edges of op that repeat within 20 %. It
runs band 7 at vctl 0.35 V, with a largest time step of 2.5 ps and a limit of
256 ns. An exactly symmetric netlist never leaves a symmetric state, so the
vco cell carries a fixed-seed threshold mismatch in these runs (seed 1, 15 mV
over the square root of the fin count). Most of the delay is the bias waking
up through nbf. Runs ``start_t7_*``, schematic:

========  ===================  ===================
Corner    Common-mode start    Mid-rail start
========  ===================  ===================
slow      42.0 ns              41.8 ns
typical   31.1 ns              31.1 ns
fast      19.8 ns              19.8 ns
========  ===================  ===================

At the fast corner with band 15 and vctl 0.18 V, the largest ring current,
both starts take 25.5 ns (run ``start_keepb15_fast``, schematic).

Band cell ramp
~~~~~~~~~~~~~~

The code steps from 7 to 8 with the ring held off (itune at vdd), and cell
8's gate and the header current are read. At the fast corner with slow high
the gate reaches 21.5 mV of 355 mV after 399 ns, a time constant of 6.4 us,
and the cell current has not yet moved. With slow low the cell current
(58.5 uA) reaches 90 % in 0.16 ns. Run ``ramp_t6_fast``, schematic.

Crossings
~~~~~~~~~

Because every current of the oscillator copies nbf, the frequency scale moves
with the bias unit, and the cells miss the range at both crossings (runs
``bands_t6x_slow_cold`` and ``bands_t6x_fast_hot_low``, schematic):

==============================  ================  =================
Crossing                        band 0 at 0.22 V  band 15 at 0.48 V
==============================  ================  =================
ss, 0.665 V, -40 C, R C x1.2    2.004 GHz         4.459 GHz
ff, 0.665 V, 125 C, R C x0.8    3.992 GHz         7.954 GHz
==============================  ================  =================

In the cold crossing band 15 reaches only 4.488 GHz at 0.52 V, and in the hot
one band 0 is above 3.5 GHz from 0.18 V.

Design failures met
-------------------

Shared header ring too nonlinear
  A ring whose inverters all sat on one starved header ran 5.6 to 13.5 GHz for
  40 to 200 uA, with the frequency rising as I^0.55. The header voltage rose
  with the current and the cross-coupled pairs fought harder, so the tuning
  gain per band would have fallen by half from band 0 to band 15. Every node
  got its own pmos and nmos source instead, which swings it over the full
  supply.

Ring nodes named like band bits
  The second side of the ring was named b1 to b4, which shorted three ring
  nodes to the band inputs b1 to b3 and latched the ring. The ring nodes are
  now ra1..ra4 and rb1..rb4, and the band measurement fails when ngspice
  reports an ``.ic`` on a missing node.

Beta multiplier in strong inversion
  With 2 and 16 fins the core ran in strong inversion, and the unit current
  was 13.4 uA at slow and 26 uA at fast. The core devices were widened to 8
  and 64 fins so that the unit is PTAT over R and holds near 10 uA over the
  named corners.

Ramp capacitors dragged the bias
  With 0.5 pF per cell charged from a 10 uA copy of nbf, a step of three cells
  pulled the other cells' gates down by 60 mV and took tens of nanoseconds.
  The capacitor is now 0.1 pF behind 100 Mohm, and the nbd copy carries
  40 uA.

Floating decoder nodes at the fast corner
  At the fast corner the operating point failed with 13 or more cells on, even
  with an ideal bias and the ring nodes held by sources. The NOR and AOI21
  gates of the first decoder left the node between their two series pmos
  floating whenever both inputs were high (d1m, d5p and d9p from band 13 on).
  At -40 C the off devices leave such a node with a few pS to the rest of the
  circuit, Newton threw it far outside the supply and the compact model
  returned NaN. A 1 Gohm shunt on those three nodes alone made band 13
  converge, and the same shunt on two driven nodes did not. The decoder was
  rebuilt from pass-gate muxes with no stacked nodes, and the bias's (fast or
  pd) gate became a mux as well.

Complementary vtoi set the corner spread
  The first vtoi put a pmos and an nmos on vctl against the rails. Their
  absolute currents moved far more over corners than the band cells, so band 0
  came out near 1.7 GHz at the fast corner and near 3.3 GHz at the slow
  corner. vtoi became the degenerated nmos pair referenced to nbf.

Ring frequency per current inverted over corners
  With the ring's latch on the main sources, the slow corner was the fastest
  and the fast corner the slowest, while the supply current hardly moved with
  the corner. At band 0 the fast corner did not start within the first
  0.8 ns window and then ran 1.5 to 2.0 GHz. While a node rose, its
  cross-coupled nmos, still held on by the opposite node, drained it into an
  nmos source carrying the same current as the pmos one, so the edge moved
  only as fast as that fight was lost. The ring bench showed the latch nmos
  returning 29 % of the charging current at slow and 53 % at fast, and 4.47
  against 1.82 GHz/mA at 1.2 mA (runs ``orig_*``, schematic). With the latch
  on its own sources at a quarter of the main current, it returned about a
  tenth at every corner and the ring gave 6.32, 5.79 and 4.95 GHz/mA at slow,
  typical and fast (runs ``l18_*``, schematic). The sources stayed saturated
  in both rings, so they were not the cause.

Common-mode latch at start-up
  With the quarter-strength latch and no kick, the ring stayed in the
  common-mode state for 48 ns at typical and fast, from both the equal and the
  mid-rail start, and a half-strength latch stayed there from the equal start
  (runs ``start_t2_*`` and ``start_half_typical``). The shared sources had
  hidden this, because an equal-strength latch leaves the nodes near mid-rail,
  where the ring starts by itself. The kick stacks on ra1 were added.

Floating kick stack node at the fast corner
  In the common-mode state the middle node of the stack that is off floats,
  and at the fast corner with band 15 the operating point failed with NaN in
  every node, as the first decoder's stacked nodes did. Each middle node was
  tied to its source node through 1 Mohm.

Start-up run aborted at the fast corner
  With a largest time step of 5 ps the start-up run stopped with a time step
  too small on pb, at 28 ns with the earlier cells and at 23 ns with an
  earlier version of the present ring. The bench now uses 2.5 ps, as the band
  runs do, and every start-up run completes with it (the earlier cells start
  in 28.4 ns at fast on band 15, run ``start_origb15_fast``).

vtoi reference moved with temperature
  vref was 10 uA into 35 kohm, and since the unit is PTAT over R, I R moved
  vref with temperature (0.351, 0.407 and 0.297 V at typical, slow and fast,
  and 0.271 to 0.468 V with the crossings, run ``vref_orig``). Each corner's
  tuning curve was shifted along vctl by as much. vref became a 3-fin nmos
  diode, and Rdeg went from 2 to 1.5 kohm for the faster ring.

Band step too large at the slow corner
  The band cells keep their current over the named corners while the vtoi
  slope goes as 1/R, so the step over span ratio at slow is about 1.25 times
  the typical one. With 12-fin cells (60 uA, about 0.27 GHz a step) it reached
  0.57 at slow band 15 against a limit of 0.6 (run ``bands_t5_slow``), and
  the overlap at slow was heading for about 20 %. The cells went to 11 fins
  (55 uA, about 0.19 GHz a step) and the base to 177 fins, which gives 0.50
  at worst.

Resistor across the bias core diode
  A resistor across the core diode was tried to add a Vgs/R share to the
  unit. The cell then had a second stable state at 0.9 to 2.8 uA with nb near
  0.29 V, at the cold points with 100 kohm and at every point with 40 kohm,
  which the start-up does not detect (runs ``bias_rc*``). It was not kept.

Open items
----------

* The bias unit is PTAT over R rather than proportional to 1/R. The unit
  spreads 2.6 to 1 between the crossings, more than the 2.2 to 1 that the
  bands cover, so the crossings miss 3.5 to 4.5 GHz. A unit that goes as 1/R
  would hold the crossings near the named corners and make the band step and
  the vtoi slope track, so the step could return to about 0.25 GHz. A
  conventional Vgs/R cell needs about 0.37 + 0.1 + 0.41 V in one branch,
  which does not fit 0.665 V. A 2-fin nmos_lvt at 10 uA has a nearly flat Vgs
  over temperature (0.365 to 0.368 V from -40 to 125 C at typical), so a
  low-voltage Vgs/R built around such a device is the likely way on.
* The band cell's gate ramp has been measured, but the cell current's own
  ramp with slow high has not.
* The ring's noise with the latch sources and the ninefold sizing has not been estimated.
* The band step went from 0.27 to 0.19 GHz, so the divider's tail DAC must
  follow it (Quadrature divider (qdiv), section Tail DAC).
* The duty cycle and skew of op and on were measured with injection gates as
  load only, not with the divider, and their edge rates at the ninefold sizing have not
  been checked.
