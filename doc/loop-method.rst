Closing the loop block by block
===============================

We close the loop at ratio 16 on behavioural blocks first and then replace blocks by
their transistor cells a few at a time, so that a loop that stops locking points at the
blocks just swapped. Every run here is a development run. None of them is used by a
signed-off row, because the behavioural blocks are ideal sources.

The deck
--------

``benches/behavioural/loop.py`` writes one deck that wires the blocks as the top level
does. Each block is instantiated either as its cell from ``cells/`` or as its behavioural
twin from ``benches/behavioural/`` (same ports, name ending in ``_beh``), so a swap changes
one instance line. The cells used in a run are copied into the deck, and the first ten
hex digits of their SHA-1 are kept in the run's ``result.json``. This matters because the
cells change while we run (see the failures below).

Every run starts from the same state:

* ratio 16 (s1 s0 = 01), a fixed band, and vctl and the filter's C1 node set by ``.ic``
  to the lock value of the oscillator in use
* reference 250 MHz with 20 ps edges through 200 ohm
* TSPC held by fbsync for the first 2 ns
* PFD held in reset by its own source until 1 ns before the first counted reference edge
* the reference placed 100 ps ahead of the feedback edge

Pinned start states (``.ic``) come in where the operating point needs them: the
behavioural oscillator's phase node, the behavioural divider's latches, the release
gate's flip-flops (released), the transistor ring's nodes (the differential kick the
band bench uses) and, from run g on, i and ib of the transistor divider. From run g on
the behavioural oscillator also starts with on high rather than op high.

The deck holds the PFD through ``rst`` with its own source rather than with preset,
because preset would also start the filter's preset buffer. Placing the reference needs
the feedback timing, so each run is two transients. A 14 ns alignment run holds the PFD
and finds the first feedback edge after 6 ns. The loop run then places the reference
100 ps ahead of that edge.

The figures come from ``fabricpll.measure`` at vdd/2, on the PFD inputs (ref, fb) and on
the loaded I output (the qbuf after gi):

* edge error: fb minus ref for each reference edge, positive when fb is late
* lock error: the largest edge error over the last 16 reference cycles
* static phase: the mean edge error over the same cycles
* frequency error of the I output against 2.0 GHz over the same cycles
* settling: time from the first counted edge until the edge error stays within 20 ps

CPU is the ngspice process's own time. Points are accepted time points per oscillator
period (250 ps) in the loop run. Every run holds the step to 2 ps at most, so no run has
fewer than 125 points a period.

Behavioural blocks
------------------

=============  ==========================================================================
Block          Model
=============  ==========================================================================
vco_beh        Phase integrator, f = 2.71 GHz + 0.25 GHz x band + 1.6 GHz/V x (vctl -
               0.35 V). It reads vctl as the current that vtoi_beh sinks from a header
               node held 0.25 V below vdd. Outputs are shaped as tanh(3 sin), about 30 ps
               edges, through 300 ohm
vtoi_beh       20 uA + 50 uA/V x (vctl - 0.35 V)
qdiv_beh       Two latches in a ring, one transparent while op is high and one while on
               is high
tspc_beh       Three toggle flip-flops in ripple (divide by 8 only, s0 s1 are ignored)
pfd_beh        Two flip-flops with D high and a 30 ps RC in the reset path
cp_beh         18.4, 21 or 23.6 uA by s1 s0, limited softly near the rails
lpf_beh        The real R 8.5 kohm, C1 52 pF and C2 2.7 pF with a behavioural preset
bias_beh       10 uA into the diode devices of the bias convention, nbf through an RC
release_beh    Gates each phase with rel, or passes ref with byp
qbuf_beh       Output stage with an 8 ps RC and 400 ohm
wincmp_beh     Thresholds at 0.46 and 0.24 V, no hysteresis
=============  ==========================================================================

The flip-flops and latches are analog track-and-hold stages made of B sources and small
capacitors, so they drive and load transistor cells like any other analog net. The
oscillator's phase node must start at zero by ``.ic``. Otherwise its operating point is
set by the shunt resistance alone.

Results
-------

All runs are at the typical corner. The transistor swaps keep the behavioural oscillator
for as long as possible, because the oscillator is the most costly cell to simulate.

.. list-table:: Loop runs
   :header-rows: 1

   * - Run
     - Cells (the rest behavioural)
     - Length
     - Start error
     - Error at 40, 80, 120 ns
     - Settle to 20 ps
     - CPU, alignment + loop
     - Points a period
   * - beh_all
     - none
     - 360 ns
     - +100.1 ps
     - 63.1, 21.5, -0.3 ps
     - 84 ns
     - 5 + 135 s
     - 126
   * - a_pfd_cp_lpf
     - pfd, cp, lpf
     - 160 ns
     - +100.1 ps
     - 64.7, 24.4, 2.8 ps
     - 88 ns
     - 24 + 249 s
     - 126
   * - b_tspc_bias
     - pfd, cp, lpf, tspc, bias, wincmp
     - 160 ns
     - +100.0 ps
     - 65.9, 26.6, 5.0 ps
     - 92 ns
     - 41 + 446 s
     - 126
   * - e_qdiv_buf
     - qdiv, qbuf, release
     - 120 ns
     - +100.0 ps
     - 63.0, 21.5, 2.5 ps
     - 84 ns
     - 40 + 349 s
     - 126
   * - f_vco_qdiv
     - bias, vtoi, vco, qdiv (band 4, vctl 0.3237 V)
     - 120 ns
     - -149.8 ps
     - -101.8, -39.7, -15.9 ps
     - 104 ns
     - 54 + 439 s
     - 126
   * - g_all_but_vco
     - all but vco and vtoi
     - 280 ns
     - +99.9 ps
     - 65.5, 25.7, 4.0 ps
     - 88 ns
     - 94 + 1697 s
     - 126

Two runs are long enough to give lock figures over their last 16 cycles:

.. list-table:: Lock figures (last 16 reference cycles)
   :header-rows: 1

   * - Run
     - Window
     - Lock error
     - Static phase
     - Frequency error at I
     - Count error
   * - beh_all (models only)
     - 296..360 ns
     - 6.2 ps
     - -5.7 ps
     - -17 ppm
     - 0
   * - g_all_but_vco (transistors, behavioural vco and vtoi)
     - 216..280 ns
     - 5.4 ps
     - -4.8 ps
     - -20 ppm
     - 0

Both are inside 20 ps and 100 ppm. The frequency figure resolves about 16 ppm, since
one picosecond over the 64 ns window is 16 ppm. In both runs the edge error over the
window is still the loop's slow undershoot (the model gives -6.1 ps at 360 ns), not a
static offset. The shorter runs end while the error is still settling, so their last
16 cycles hold part of the settling and we compare them by the error at fixed times.

The linear phase-domain model of the loop (Icp 21 uA, N 16, the filter above, continuous
time, ``benches/behavioural/linear.py``) gives these figures for the same 100 ps start:

==============  ===========  =======================  =========  ==========
Kvco            Settle       Error at 40, 80, 120 ns  At 360 ns  Bandwidth
==============  ===========  =======================  =========  ==========
1.6 GHz/V       83 ns        65.4, 22.7, -0.2 ps      -6.1 ps    4.0 MHz
2.0 GHz/V       70 ns        57.8, 10.8, -8.1 ps      -4.6 ps    5.0 MHz
==============  ===========  =======================  =========  ==========

The behavioural loop agrees with the model within 2 ps over the whole run. With the
transistor PFD, pump and filter the response keeps its shape and moves by about +3 ps
(fb late), and by about +5 ps once the bias cell and the TSPC are in as well. This is the
static offset of the transistor detector and pump, seen on the tail of the settling. The
divider, the release gate and the buffers change nothing that we can see, because the
alignment run absorbs their delay. With every block but the oscillator and vtoi on
transistors (run g_all_but_vco) the undershoot bottoms at -5.4 ps against -9.8 ps for the
behavioural loop, the same offset of about +4 ps, and the loop is otherwise unchanged.

Oscillator lock values
----------------------

The lock value of vctl comes from alignment runs alone (``--probe-only``, 5 ns, PFD
held), with the bias, vtoi and vco cells and the behavioural divider as load. Each run
costs about 24 s of CPU at a 1 ps step.

=====================  ====  ======  ==========
vco cell (SHA-1)       Band  vctl    Frequency
=====================  ====  ======  ==========
first version          5     0.350   3.689 GHz
first version          6     0.350   3.933 GHz
first version          6     0.378   3.999 GHz
first version          6     0.400   4.052 GHz
67a92079ee             3     0.350   3.774 GHz
67a92079ee             4     0.323   3.999 GHz
67a92079ee             4     0.350   4.053 GHz
67a92079ee             6     0.350   4.607 GHz
67a92079ee             6     0.400   4.706 GHz
=====================  ====  ======  ==========

The current cell has Kvco 2.0 GHz/V on band 4 and band 6 at typical, 1.25 times the
1.6 GHz/V the loop filter was designed for, and its bands sit about 0.35 GHz (1.4 band
steps) above the plan of 2.71 + 0.25 k GHz. The step from band 3 to band 4 is 0.28 GHz.
With the transistor divider as load the oscillator runs 600 ppm faster (4.0024 GHz at
0.3237 V), so the lock value on band 4 is about 0.3225 V.

Failures and their causes
-------------------------

.. list-table::
   :header-rows: 1

   * - What failed
     - Cause
     - Fix
   * - qdiv_beh divided by 1 every few cycles
     - Both latches switched at vdd/2, so on the crossing of op and on both were half
       transparent and the ring raced through
     - Each latch (and the master and slave of every flip-flop) opens beyond 0.7 vdd
       only, so the two are never transparent together
   * - Edge errors came out in 2 ps steps
     - A steep logic threshold switched every B-source stage within one time step, so
       each edge time fell on the step grid, as with XSPICE bridges
     - Soft thresholds (tanh over about 0.15 V) and 5 fF hold capacitors, so edge times
       are interpolated by the integration
   * - The behavioural oscillator ran at random
     - The phase integrator's operating point was left to the 1 Tohm shunt, about 4e9 V,
       and the phase lost its precision
     - ``.ic`` sets the phase node to zero
   * - Operating point failed with the transistor TSPC on the tap buffer
     - The behavioural divider's latches are held by 5 fF only and are undefined at DC,
       and with the TSPC's input on the tap Newton found no solution
     - ``.ic`` pins the two latch nodes of qdiv_beh
   * - First oscillator run at 4.67 GHz instead of 4.0 GHz
     - The vco, vtoi and bias cells were rewritten between the lock-value runs and the
       loop run, so the preset was stale. The run was stopped
     - Lock values measured again on the new cells. The deck now records each cell's
       hash, and a lock value is valid only for the hashes it was measured with
   * - f_vco_qdiv started at -150 ps instead of +100 ps
     - The transistor divider came up in the other of its two phase states in the loop
       run than in the alignment run (one oscillator period, 250 ps), because the two
       runs differ only by their time steps and the start is decided by that detail
     - ``.ic`` on q and qb pins the divider's start state (tried in run g). The loop still
       locked from -150 ps
   * - Operating point failed with pfd, cp, lpf, tspc, bias, wincmp, qdiv, qbuf and
       release together, while every smaller set of them solved
     - Gmin and source stepping end in a singular matrix at the release gate's
       flip-flop nodes. Pinning the release flip-flops by ``.ic`` (as the whole-loop deck
       does) is not enough with the default solver
     - ``.option klu`` (``--klu``). The same set then solves at once. The whole-loop deck
       can meet the same failure
   * - The same failure with tspc, qdiv and the transistor tap buffer alone
     - Most likely the start state. The behavioural oscillator started with op high,
       so the divider's first injection device shorted i to ib at the operating point,
       which leaves the tap buffer and the TSPC's clock near mid-rail. The two changes
       in the next column were made together, so this is not isolated
     - The behavioural oscillator now starts with on high, and ``.ic`` sets i and ib
       apart. Stage 2 is then the one held by its injection device
   * - f_vco_qdiv settled in 104 ns where the model gives about 70 ns
     - The preset vctl of 0.3237 V was measured with the behavioural divider, which does
       not load op and on. With the transistor divider the oscillator runs 600 ppm fast
       there, and the loop has to move about 100 fC off C1, which it does only by
       holding a phase error for many cycles
     - Measure the lock value with the transistor divider on the oscillator (0.3225 V)
       before a run that is judged on its settling

Cell owners
-----------

These need a change in a cell, or a figure from its owner. None of them stopped the loop
from locking.

* vco and vtoi: Kvco is 2.0 GHz/V at typical on bands 4 and 6 (the lock-value runs
  above), 1.25 times the design value. The linear model then gives a 5.0 MHz bandwidth
  at typical, which leaves little room under the 6 MHz limit once Kvco rises further at
  a corner. The bands also sit about 0.35 GHz above the plan, so ratio 16 locks on band 4
  at 0.3225 V rather than on band 5 near 0.375 V. Either the fine-tune gain of vtoi
  comes down by about 20 %, or the pump current is scaled to the measured Kvco.
* qdiv: its tail follows the band code on the plan's frequencies, while the oscillator
  now runs 0.35 GHz higher on the same code. On band 4 at 4.0 GHz the divider locked in
  run f_vco_qdiv, but its lock range should be checked against the oscillator's real
  bands, not against the plan's.
* qdiv: the divider's phase state at start-up (which output comes up as I) is decided by
  numerical detail. For the loop either state is fine, because fbsync realigns the
  TSPC, but a deck that needs a repeatable start must pin i and ib by ``.ic``.
* pfd and cp: the transistor detector and pump add a static offset of about +3 ps
  (fb late) to the behavioural response, +4 to +5 ps with every block but the oscillator
  and vtoi on transistors (runs b_tspc_bias and g_all_but_vco). This is
  near the 3 ps stretch limit on static phase error, and a figure from a settled run is
  needed before it is judged.

Starting the whole transistor deck
----------------------------------

The whole transistor deck of the loop and cycles benches starts its transient with
``uic``, so ngspice never solves its operating point. Several stack nodes in the TSPC,
the PFD and the release gate sit between two devices that are both off while ref, fb
and clk are idle, so only leakage sets their voltage. At the fast corner (-40 C) the
model returns nan there, and gmin stepping, source stepping and the transient ramp all
fail. A shunt on every node that mends one corner breaks another (see the failures
below), so we build the starting state ourselves.

* The analog cells (bias, vtoi, wincmp, vco, qdiv, cp and lpf) get an operating point
  of their own, at the whole deck's controls and band, with vctl held by a source, the
  PFD's outputs idle and the ring kicked apart by ``.ic`` as in the band runs. Every
  node there has a DC path, and it converges at typical, slow and fast in about 10 CPU
  seconds. Its node voltages start the same nodes of the whole deck.
* The logic starts at its idle levels with ref and fb low: the reference driver and
  both input buffers, the TSPC's fb driver, every node of the PFD's flip-flops and reset
  path, the release gate's flip-flops (cleared) and the window comparator's outputs
  (low). vctl and C1's node start at the preset.
* Every other node (the TSPC, held in reset by fbsync, and the tap and output buffers)
  starts at 0 V and settles within a few picoseconds.

The devices' inner drain and source nodes cannot take an ``.ic``, so they start at 0 V
and draw charge through every node in the first picoseconds. Fast nodes settle again at
once. Three kinds of node keep their offset, because they sit behind filters of
microseconds: nbf (10 Mohm and 15 pF), the divider's tail gate pg (20 Mohm and
0.5 pF) and the fifteen band-cell gates (100 Mohm and 0.1 pF each). Two more keep it for
tens of nanoseconds: the bias amplifier's output pb (0.15 pF, about 3 ns, and nb with
it) and vtoi's reference vref (2 pF on a 10 uA diode, about 12 ns). vctl is left above
C1's node, which would decay with the filter's 22 ns. A 0.3 ns run of the same deck
reads these offsets between 0.2 and 0.3 ns, vctl's against C1's node and each slow
node's against its own start, and the probe and loop runs start those nodes that much
lower. The offsets are a few millivolts at most, and a run fails if one exceeds 10 mV.
With pb and vref among them, the free-running deck holds its frequency from the first
nanosecond: over 4 ns windows from 1 to 37 ns it read -862 to -869 ppm at typical
(development run at the loop bench's lock point, TSPC held in reset, 3 ps step), where
without them it rose from -1086 to -882 ppm over the same windows.

The cycles bench prints each offset it took off as ``start_trim_NODE_mv`` (for
example ``start_trim_vctl_mv``), and its ``probe_error_ppm`` is the whole deck's
oscillator against the oscillator alone after the offsets are taken off. The figures of
the last whole CI run are in the README. Left on, the offsets make the oscillator in the
whole deck run fast by more than the probe's one correction can take back, mostly
through nbf and the band-cell gates.

The method adds no element and no leak. Since commit 349a8e7 the decks carry no shunt
either. The 1 Tohm ``rshunt`` they had before drew 0.38 pA from vctl and as much from C1's
node at 0.38 V, which in lock the pump replaced with a static phase offset of 0.76 pA /
22.8 uA x 4 ns, or 0.13 fs. The start costs one operating point and one 0.3 ns
run, about 15 CPU seconds together, before each of the probe and the loop run.

Cycles bench at the three corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With this start the cycles bench runs at every corner (``signoff sim`` cycles bench,
schematic). The typical and fast runs had the ties named under the failures below
taken out of the cells. The slow run has them in, because without them the band
search's oscillator-alone run of band 8 stopped at 0.12 ns with "Timestep too small"
(node xvco.ra4), before any whole deck ran. CPU is that of the probe, the loop run and
their two starts, as the bench prints it. The first edge error is fb less ref on the
first reference edge, where the bench aims at +20 ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band, preset
     - Probe error, whole-deck vctl
     - First edge error
     - Count error
     - Correction
     - CPU
   * - typical
     - 8, 0.3567 V
     - -1356 ppm, 0.3602 V
     - +19.8 ps
     - 0
     - 0.754
     - 805 s
   * - slow
     - 6, 0.2922 V
     - -1431 ppm, 0.2966 V
     - +19.7 ps
     - 0
     - 0.729
     - 797 s
   * - fast
     - 11, 0.3758 V
     - -1531 ppm, 0.3840 V
     - +4.4 ps
     - 0
     - 1.078
     - 856 s

At fast the edge error then falls by about 8 ps a cycle (from +4.4 to -71.1 ps over
the twelve edges), so the run starts some 2000 ppm fast rather than in lock. The
probe's correction of +8.1 mV used a gain of 0.85 GHz/V, the secant over the last two
oscillator-alone runs of the preset search, 0.18 mV apart, where frequency noise of a
few ppm decides the slope. The band table gives 1.84 to 1.99 GHz/V at fast. The count
and the correction ratio are still the figures the rows ask for, since the ratio
compares the pump's charge with the edge errors that the run actually had. The lock
point now takes a secant only over steps of a millivolt or more (tests/test_loop.py).

The bench runs one probe per corner (earlier versions ran four), and the probe and the
loop run cost about 200 and 620 CPU seconds, some 12 s per nanosecond of the whole
deck at the 3 ps step. The architecture's 6 CPU minutes per corner are out of reach
while the loop run must cover 54 ns (8 ns to the first fb edge and eleven and a half
reference cycles). The probe then ran for about 8 ns after the first fb edge (it
stopped at 15.8 ns, and fb's first edge came at 8.0 ns). It now stops two output cycles
after the edge is due, ratio / 4 output cycles after the reset's release (8.9 ns at
ratio 18), and the loop run ends 0.6 of a reference period after the eleventh reference
edge (doc/integration.rst, section Cycles bench figures).

Loop bench at typical
~~~~~~~~~~~~~~~~~~~~~

The loop bench ran once with this start (``signoff sim`` loop bench, typical,
schematic, ties taken out), 202 ns and 2502 CPU seconds. It started 100.13 ps off,
stayed within 20 ps from 68 ns on, and read 15.25 ps for the largest edge error and
37.7 ppm over the last 16 cycles, so both rows are still met. The static phase read
14.5 ps against the 3 ps stretch limit, where the run before this change read 0.98 ps.
The edge error reaches its undershoot's bottom of -15.2 ps at about 165 ns and is still
at -14.3 ps when the run ends, so the figure is the undershoot's slow tail rather than
a static offset. C1's node ends 0.25 mV above the preset, which puts the loop run's
start about 100 ppm slow. The probe's step along a secant gain, as at fast above, is
the likely cause of that start error and of the deeper undershoot. We have not yet
separated it from the start itself by a second run.

In the whole CI run of commit 8dbf01a, with the 1/R bias cell, the secant fix and the ties
out (``signoff run``, loop bench, typical, schematic), the loop bench read 15.35 ps, 17.7 ppm
and a static phase of 14.69 ps, within 20 ps from 68 ns on, in 2288 CPU seconds. The
static phase is the same as before the secant fix, so the probe's gain is not its cause.
The probe of the same start shows the bias cell's inner node src still settling 2 to 8 ns
into the run (0.4236 to 0.4247 V against 0.4248 V in the cells' operating point), and the
oscillator creeping up by about 100 ppm a nanosecond while it does (a development run of
the probe deck with extra saved nodes, not kept). A loop that tracks such a drift sits
off in phase, which may be the offset, but that has not been shown. The same CI run's
cycles bench met its rows at typical and slow (count 0, correction 0.76 and 0.74, 790 and
732 CPU s) but stopped at fast (below).

It was the start after all, though through the probe rather than through a drift in the
loop run. pb and vtoi's reference recover over some 40 ns from the start, the probe read
the ring while they did and set vctl about 190 ppm fast, and the loop run then carried
that start's slow tail. Both nodes now take a start trim, and the loop run reads its
own start for the model (doc/integration.rst, the note "The loop run started 190 ppm
fast").

Failures of the start
~~~~~~~~~~~~~~~~~~~~~

Every run below had the 1 Mohm ties of the vco's kick stack and the 100 Mohm ties of
the divider's decode stacks taken out of the cells, because those ties are being
removed.

.. list-table::
   :header-rows: 1

   * - What failed
     - Cause
     - Fix
   * - Operating point of the cycles deck at fast, with the latches pinned as before
       (gmin stepping, source stepping and the transient ramp fail, singular matrix at
       TSPC, PFD and release-gate stack nodes)
     - Stack nodes with both devices off have no DC state, and at -40 C the model
       returns nan at them
     - No operating point of the whole deck (``uic``)
   * - A 10 Gohm ``rshunt`` converged the cycles deck at fast but not at typical
     - The shunt gives every node a DC path but leaves Newton's way to the solution
       to chance
     - Not used
   * - ``uic`` with every node at 0 V but vctl, the ring and the latches: the
       oscillator had not started after 3 ns at fast
     - nbf, the band-cell gates and pg start at 0 V behind their filters, and even
       with fast high the 10 uA bias unit needs about 40 ns to charge nbf's 1.2 pF
     - The analog cells' own operating point starts those nodes
   * - With bias, vtoi, vco and qdiv started from their operating point, vctl was 3 mV
       above C1's node after the first femtoseconds at typical, with up and dn at 0.15 V
     - The PFD and the pump started at 0 V with upb low, so the up switch was on for
       the first picoseconds
     - cp, lpf and wincmp joined the analog cells, and the PFD starts at its idle
       levels
   * - Operating point (no ``uic``) with all of these starting values pinned by
       ``.ic``: gmin stepping had not finished after 3.5 CPU minutes at typical and
       at fast
     - Not found
     - Stopped, ``uic`` kept
   * - The whole-deck oscillator ran 1.1 % fast at typical and 2.0 % fast at fast, so
       the cycles bench at fast stopped at the preset's 30 mV limit
     - The inner nodes' charge moved the band-cell gates, pg and nbf by up to 3 mV,
       which their filters keep for microseconds
     - The 0.3 ns run reads those offsets and the runs take them off
   * - At fast every run with a 4 ps step stopped with "Timestep too small" between
       0.34 and 1.47 ns, on an edge of op, whatever we changed: rshunt 1e10 or 1e11,
       KLU, abstol 1e-10 or 1e-11, gear, the driver on the PLL's own supply, or no
       driver. The node that ngspice names (refmid, ref or the reference buffer's mid
       node) is only the first node in its list that has not converged
     - Not found. The same runs went through 3 ns with 2 and 3 ps steps
     - Both benches use 3 ps. That gives a third more points (74.8 a period against
       56.2), but the cycles bench at typical took 805 CPU seconds against 873 s in
       its last run with 4 ps and the operating-point start
   * - In the whole CI run of commit 8dbf01a the cycles bench's closed-loop run at fast
       stopped at 20.5 ns with "Timestep too small" at refmid, with the 3 ps step
     - Not found, as for the 4 ps stops
     - The same deck rerun at 2 ps ran through (27199 points, 866 s of analysis time)
       with 18, 9 and 1 edges of op, yi and fb in every window. The cycles bench runs its
       closed loop at 2 ps
   * - At 2 ps the cycles bench at fast read a correction of 0.265 against at least 0.5,
       with a count error of 0 (signoff sim cycles bench, fast, 994 CPU s)
     - Its probe ran at 3 ps and the closed loop at 2 ps, and the step moves the ring's
       frequency: band 8 at fast read -82 ppm at 3 ps and +385 ppm at 2 ps at the same
       vctl. The loop started 650 ppm fast, its edge error crossed zero within the ten
       cycles, and the summed error (42 ps) left the pump's own offset to dominate the
       ratio
     - The probe and the start run use the closed-loop run's step. The fast run then
       started in lock (edge errors from 20.1 to 4.6 ps) and read 0.80 (signoff sim
       cycles bench, fast, 1020 CPU s)
   * - The whole-deck oscillator ran 2.3 % slow at typical once the shared deck options
       took a 10 Gohm shunt for slow_cold's band runs
     - With slow high a band cell's gate sits behind its 100 Mohm ramp resistor, and
       10 Gohm to ground pulled it 1 % low
     - Only the band and pump decks, whose slow is low, take 10 Gohm; the whole-loop
       decks keep 1 Tohm

Cost of the whole loop
----------------------

The cells now hold 879 FinFETs (vco 232, release 184, qdiv 110, tspc 106, pfd 82, cp 56,
qbuf 32 in eight instances, wincmp 28, bias 20, lpf 16,
vtoi 13), more than twice the plan's 370. In these runs each FinFET cost 18 to 20 us
of CPU per accepted point, less than half the 45 us the plan assumed, and the 2 ps step
limit gave 126 points per oscillator period rather than 80. Together these put a 360 ns
whole-transistor run near 50 CPU minutes at typical. Run g_all_but_vco (634 FinFETs,
141 thousand points) took 28 CPU minutes for 280 ns.

Not done yet
------------

* No run has the transistor oscillator together with the transistor PFD, pump, TSPC,
  release gate and buffers. That is the whole-transistor loop, left to the loop bench.
* Run f_vco_qdiv has not been repeated with the lock value measured under the
  transistor divider (0.3225 V), so its settling is not yet a figure for the real
  oscillator.
* Runs a_pfd_cp_lpf and b_tspc_bias used earlier versions of pfd, cp, bias, tspc and
  wincmp (hashes in their ``result.json``). Run g_all_but_vco covers the versions
  current at its start.
* Only the typical corner and ratio 16 were run.
