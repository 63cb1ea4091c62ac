Oscillator and fine tune
========================

The oscillator is a four-stage pseudo-differential ring in which every node is
current-starved on both sides. A pmos header diode (the itune node) sets the
ring current, and every ring source mirrors it. A base device and a unary band
DAC of 15 cells sink current from the header, and vtoi sources into it a
current that falls as vctl rises. Every one of these currents copies the bias
cell's 10 uA unit through the filtered gate nbf, so the frequency scale follows
the unit (see Bias cell).

The two cells are cells/vtoi.sp and cells/vco.sp, both written by hand. Every
figure in this note is schematic (transistors, ASAP7 compact model, wire
loads, the quadrature divider as load) and comes from the blocks bench
(benches/blocks.py), run as ``signoff sim signoff/fabricpll.toml blocks
--corner CORNER`` at the five corners of the lock and through ``make
crossings`` at the two pairings of passives against transistors.

Ports
-----

=====  =======  ======  =========================================================
Cell   Port     Dir     Function
=====  =======  ======  =========================================================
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

Cell organisation
-----------------

The vco cell is one file holding the top subcircuit vco and the small subcircuits below
it, each instanced by hand. vco contains the header devices, the eight ring sides, the two
output buffers and the band DAC. vco_half is one side of a ring stage: the main sources and
switches of its node and the cross-coupled pair on its own quarter-size sources. ra1 is
built from vco_kicked, which is vco_half with the two kick stacks added. vco_buffer is the
two-inverter buffer on ra4 and rb4. vco_dac holds the nbd copy, the inverters on slow and
b0 to b3, the thermometer decode and the 15 band cells (vco_bandcell). The decode is made
of vco_inv, vco_and (a pass gate with a pull-down) and vco_or (a pass gate with a pull-up).
Each net carries its wire load in the subcircuit where it is local, so the ring nodes,
nbr, itune, op and on are loaded in vco itself. The inverters that make b0n, b2n, l1n and
l3n drive nothing. They are kept because the figures in this note were measured with them
in place.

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
nbr copy and diode         432     40n    gate for the nmos sources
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
In the common-mode state the middle node of the stack that is off floats. The
cell leaves it so, because a tie to either end would leave one device of the
stack as a lone switch that pulls against ra1's own edges. Only the start-up
bench solves an operating point in that state, and it does so in power-down,
where the ring's sources float as well (Whole-loop decks, section Operating
points and shunts).

Header and band DAC
-------------------

The header is an 864-fin pmos diode, and each ring source mirrors it 1:8. A
432-fin pmos copy feeds the 432-fin nbr diode, so each nmos source copies nbr
at 1:4. The copy carries four ring sources' current, because its noise moves
every nmos source together. The base device on nbf is 177 fins (885 uA) and
sets band 0 together with the vtoi offset. Each band cell is an 11-fin l=40n nmos (55 uA), which moves each
ring source by about 6.9 uA. Cell k is on for codes k and above, so the steps
are monotonic by construction.

Each cell's gate sits on 0.1 pF and is fed through 100 Mohm from a switched
node d_k, which is either nbd or vss. nbd is a local copy of nbf (a 64-fin
diode carrying 320 uA through a 1:1 pmos mirror), so switching cells do not
pull nbf. The copy runs at 32 units because nothing filters it, and the cells
repeat its white noise at their gain. With slow low, an
nmos shorts the 100 Mohm and a cell follows its code at once. With slow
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

vref is a 3-fin nmos diode at the 10 uA unit, about 0.34 V at typical. At that current
the diode sits below its zero-TC density, so vref falls a little as the temperature
rises and moves each tuning curve along vctl by as much. The gain does not move with it,
because the tails copy nbf, and so do the base and the band cells. The whole header
current scales with the unit, and the unit goes as 1/R like 1/Rdeg.

Band measurement
----------------

``fabricpll.bands.measure_bands`` builds one deck with bias, vtoi and vco on
transistors, pd, fast and slow low, and the outputs loaded by the quadrature
divider (a logic gate on each of its outputs). The ring is kicked with ``.ic`` on its eight nodes. Every
band is one transient in the same ngspice run (the band bits are altered
between them). vctl steps through its points and settles 0.7 ns after a step of
0.13 V and 0.3 ns after one of 0.04 V, and each point is measured over 0.8 ns,
the first after 0.8 ns. The frequency of op is taken over the whole periods in
each window. A band with fewer than two rising edges in a window, a run that
stops short, an ``.ic`` on a missing node, or a curve that is not monotonic in
vctl raises an error.

The blocks bench runs a shorter plan (``measure_bands(..., short=True)``). The
first window opens after 0.4 ns, and each band's windows hold two periods at the
slowest that band may run, 2.5 GHz for band 0 and 4 % more for each band up
(0.80 ns for band 0, 0.44 ns for band 15). A band whose code is out of order
runs below that floor, and its windows may then hold a single edge. Such a band
runs again on the long plan, and the bench prints how many did
(``bands_long_plan``). At typical the short plan read band 0 at 2.6974 GHz,
band 15 at 5.9178 GHz, an overlap of 58.63 %, Kvco of 1.645 to 1.868 GHz/V
and a divider step of 10.246 uA, against 2.6968 GHz, 5.9152 GHz, 58.55 %, 1.638
to 1.868 GHz/V and 10.307 uA on the long plan (blocks bench at typical, commits
354cac4 and fcf46d9 on the same day, schematic). The 80 frequencies moved by
0.02 % on average and 0.07 % at most, about the scatter of a two-period window
(0.05 % on the long plan's own waveforms read over shorter windows), and the band
runs took 257 s of CPU against 295 s. ``derive`` then picks, for each target, the
band and vctl that lock it nearest the middle of the window. The CPU figure is
the ngspice child's CPU time from the kernel's accounting.

Results
-------

Band figures at each corner, all 16 bands and five vctl points in one ngspice run (blocks
bench, schematic). The limits are at most 3.5 GHz for band 0 at 0.22 V, at least 4.5 GHz
for band 15 at 0.48 V and at least 30 % overlap. A pick is the band and, in parentheses,
the vctl in volts at which the search target is reached nearest the window's middle. Kvco
is a band's span over 0.22 to 0.48 V.

===================  =======  =======  =======  ===========  ===========  ===========  ===========  =====
Corner               Band 0   Band 15  Overlap  Kvco         3.5 GHz      4.0 GHz      4.5 GHz      CPU
                     (GHz)    (GHz)    (%)      (GHz/V)      pick         pick         pick         (s)
===================  =======  =======  =======  ===========  ===========  ===========  ===========  =====
typical              2.740    5.978    57.0     1.61..1.85   3 (0.308)    5 (0.370)    8 (0.337)    728
slow                 2.739    5.639    53.2     1.29..1.60   3 (0.352)    6 (0.335)    9 (0.333)    700
fast                 2.699    6.160    59.9     1.86..2.04   3 (0.307)    5 (0.354)    8 (0.308)    762
slow_cold            2.660    5.570    56.9     1.42..1.65   3 (0.400)    6 (0.386)    9 (0.387)    646
fast_hot             3.164    6.728    54.4     1.65..1.96   0 (0.392)    3 (0.305)    5 (0.341)    640
slow_passives_low    none     none     none     none         none         none         none         none
fast_passives_high   none     none     none     none         none         none         none         none
===================  =======  =======  =======  ===========  ===========  ===========  ===========  =====

The five corners of the lock come from the whole CI run of commit 8dbf01a (``signoff run``,
blocks bench, schematic). The bench stops in the band run at both pairings, so those rows
have no figure (section Crossings). CPU is the band run's ngspice CPU time (bands_cpu_s).

Every band is monotonic with the right sign from 0.18 to 0.52 V at every corner that has a
figure, since the band measurement fails otherwise. Because the unit now goes as 1/R, the
header current, the band step and the vtoi slope all scale together, and band 0 sits near
2.7 GHz at the three named corners. fast_hot has the highest band 0, in part because its
ring swings only 0.665 V at the ff corner, and it is still 0.33 GHz below 3.5 GHz. The
tuning curves at typical are plotted by ``make tuning`` (doc/plots/tuning-curves.png, which
predates the present bias cell).

At slow_cold the band run's operating point first failed on bands 0, 4 and 5 ("Transient
op failed", then "Timestep too small" at the initial time point), with an ideal 10 uA source
in place of the bias cell as well, so the cause is a node with almost no DC path at -40 C in
the oscillator or the divider, not the bias. The band decks then took a 10 Gohm shunt on
every node. The node was in the divider's band decode (Quadrature divider, section Failures
met), and with the decode rebuilt every band's operating point converges at all five corners
of the lock with no shunt. The 10 Gohm shunt had held nbf 0.73 mV low, and the bands run 0.7
to 0.95 % faster without it at typical (Whole-loop decks, section Operating points and
shunts). The table above predates that change.

Crossings
~~~~~~~~~

``make crossings`` runs each block's shortest bench (blocks, pump, startup and qdiv_lock) at
slow_cold and fast_hot and at two pairings of passives against transistors, defined in
benches/crossings.toml: slow_passives_low (ss, 0.665 V, 125 C, R and C x0.8) and
fast_passives_high (ff, 0.735 V, -40 C, R and C x1.2). The blocks bench has been run at
these four corners (table above; the two crossings also in CI, since rows hold there) and
the pump bench at slow_cold, where it stopped with the earlier 1 Tohm shunt, and at fast_hot
(Phase detector, charge pump, loop filter and window comparator, section Results). The pump
bench has not been rerun at slow_cold since, and the qdiv_lock bench has not been run at the
crossings. The startup bench has run at all four (section Start-up).

Both pairings miss the range. Every current of the oscillator copies the unit, which goes as
1/R, so passives 20 % low raise the whole frequency scale and passives 20 % high lower it, on
top of the process. The two runs stop (slow_passives_low with "no band reaches 3.5 GHz", and
fast_passives_high because band 0 at 0.18 V runs too slowly for three edges in the 1.4 ns
window), but the band run's own files hold the curves, read with
``fabricpll.bands.band_figures``:

===================  ==================  ===================
Pairing              Band 0 at 0.22 V    Band 15 at 0.48 V
===================  ==================  ===================
slow_passives_low    3.686 GHz           7.066 GHz
fast_passives_high   1.787 GHz (band 1)  3.948 GHz
===================  ==================  ===================

Against typical the scale moves by 1.34 and 0.66 times. To hold 3.5 to 4.5 GHz at both, band
0 at 0.22 V would have to sit near 2.6 GHz and band 15 at 0.48 V near 6.8 GHz at typical,
which is the range of the band plan (about 2.5 to 6.7 GHz) and wider than the present cells'
2.75 to 5.99 GHz. That needs a band step of about 0.27 GHz, close to the 0.6 of a span that
the plan allows, a divider tail DAC that follows it, and a rerun of every corner. None of
this has been done, so both pairings stand as open items.

Start-up
~~~~~~~~

The start-up bench (benches/startup.py, rows vco_startup and qdiv_startup) starts the
oscillator in its latched state (both sides of every stage equal) and the divider in its
equal state (i and ib high, q and qb low), with pd high, band 7, vctl 0.35 V and a fixed-seed
threshold mismatch on every device of both cells. pd falls at 2 ns with fast high, as in the
start-up sequence, and fast would fall 256 ns later. The ring has started when ten op periods
in a row lie within 2 % of its settled period and every later period does too. The settled
period comes from a short reference run of the same deck with the bias at its operating
point, fast high and the ring kicked apart. The divider has locked when ten of its output
periods hold their phase against two op periods each.

The run pauses every 4 ns and stops once the ring has held its start for five more periods
and the divider is locked. A ring with no op edge 40 ns after pd falls is run again from the
same start, whole, to 264 ns after pd falls, with a step that grows where nothing moves, and
a start that never came reads that length (264 ns, with a line saying so). The power-down
state is solved alone (Whole-loop decks, section Operating points and shunts), and the runs
start from it with every node held by .ic, so no shunt is in their transient.

Figures from the schematic, ``signoff sim signoff/fabricpll.toml startup --corner CORNER``
and, for the crossings, ``signoff sim benches/crossings.toml startup --corner CORNER``,
commit 349a8e7, on a machine loaded like a whole CI run:

===================  =========  ========  ========  ========  =======  =====
Corner               Reference  vco       qdiv      Run       Step     CPU
                     (GHz)      (ns)      (ns)      (ns)      (ps)     (s)
===================  =========  ========  ========  ========  =======  =====
typical              4.393      30.83     17.32     38        2.5      122
slow                 4.241      94.05     27.63     98        4        175
fast                 4.444      39.10     9.12      46        2.5      193
slow_cold            4.174      74.67     27.97     82        4        167
fast_hot             4.989      34.19     11.28     38        2.5      111
slow_passives_low    5.448      65.10     19.63     70        4        159
fast_passives_high   2.805      80.72     13.24     86        2.5      302
===================  =========  ========  ========  ========  =======  =====

Run is the run's length after pd falls. Both starts stay far inside the 256 ns of bias settle
at every corner, including the two pairings of passives against transistors, whose bands
miss the range (section Crossings). The ring's time is mostly the bias waking up through nbf:
at slow it runs within 15 % of its settled frequency from about 60 ns, and within 2 % from
94 ns. At fast the ring first runs about 20 % fast while nbf overshoots and comes back into
the 2 % band from above.

With the kick stacks left out (tests/faults/vco_no_kick.patch, applied to a copy of commit
349a8e7, ``python benches/startup.py`` at each corner) the ring stays latched: vco_start_ns
and qdiv_start_ns read 264 ns at typical, slow and fast, and the row vco_startup fails. The
runs took 128, 103 and 173 CPU seconds.

Band cells with slow high
~~~~~~~~~~~~~~~~~~~~~~~~~

``fabricpll.band_ramp`` measures what slow does to the band cells, in two short runs. The
pair run takes operating points of bias, vtoi and vco at vctl 0.35 V with slow low and
then high, at band 15 (every cell on) and band 14 for the size of one step. The ramp run
steps the band DAC alone from code 0 to 15 and back with slow high, its output held at
the header's voltage from the pair run, so the ring doesn't run and the steps can be as
long as the ramp needs. The blocks bench and the logic bench's fit run both at their corner
(about 15 CPU seconds). ``make band-ramp CORNER=...`` adds the pair at band 5, as the design
review read it. The figures below are schematic, from ``make band-ramp`` at commit 3467af2
at each corner.

When slow rises, the bypass device stops shorting the 100 Mohm, and the leakage out of the
gate node then drops across it. At typical the cell's own gate current is about a quarter of
that leakage (operating point of the pair run), and the rest leaves through the bypass
device. Every enabled cell's gate falls by the same amount, so the ring current falls with
the code.

==========  ==============  ==============  ===============  ===============  ============
Corner      Gate drop       Gate drop       Ring current     Ring current     Per enabled
            band 5 (mV)     band 15 (mV)    band 5 (ppm)     band 15 (ppm)    cell (step)
==========  ==============  ==============  ===============  ===============  ============
typical     0.144           0.144           482              944              0.00186
slow        0.192           0.205           532              1112             0.00225
fast        0.131           0.125           505              987              0.00191
slow_cold   0.139           0.135           480              979              0.00196
fast_hot    0.153           0.157           433              868              0.00173
==========  ==============  ==============  ===============  ===============  ============

The ring current is the header diode's, and the last column is the band-15 loss divided
by 15 and by one band step of ring current (51 uA at typical). At typical, band 5 loses
0.0093 of a step, 441 ppm of its frequency, which the loop takes back with 0.97 mV of
vctl. The drop hardly moves with the corner. Both operating points of each pair are the same circuit, so the pair holds before and
after the logic's change to raise slow as the loop closes; only the moment of the step
moved (doc/logic.rst). The design review read 0.21 mV at band 5 with the decks' 1 Tohm
shunt on every node, which carried about a third of the drop. The pair deck has no shunt.
Its ring starts at mid-rail by .nodeset, because without a start slow_cold failed, and
from the band runs' kicked state the fast corner failed.

The ramp run gives each cell's current against its own gate, and the gate time constant
that, through that curve, reproduces the measured current after a step up (rise) and
after a step down (fall). The model takes exactly these (doc/model.rst). The 10 to 90 %
times are those of the current itself.

==========  ========  ========  ===========  ===========  ============  ============  =========
Corner      Rise      Fall      On 10 %      On 90 %      Off 10 %      Off 90 %      Fit error
            (us)      (us)      (us)         (us)         (us)          (us)          (%)
==========  ========  ========  ===========  ===========  ============  ============  =========
typical     10.05     9.42      11.69        38.39        0.21          3.52          0.31
slow        13.73     5.96      12.34        51.06        0.17          2.79          1.97
fast        6.46      6.39      8.54         25.57        0.12          1.98          0.39
slow_cold   14.50     14.33     19.48        57.45        0.27          4.35          0.39
fast_hot    5.96      1.97      4.97         22.28        0.06          0.95          2.95
==========  ========  ========  ===========  ===========  ============  ============  =========

The rise follows the cell's RC (10 us at typical, 6.4 us at fast and 14.4 us at the slow
corners, by values). The current is not a copy of the gate, though. The cell carries 5 uA a
fin, so its current grows steeply near the top of the gate's swing: at typical it is 28 % of
its end value with the gate at 80 %, and 78 % at 95 %. A step up therefore waits about one
time constant before the current moves and then ramps over two more. A step down loses most
of the current in the first tenth of the gate's fall, so it is over in 2 to 3.5 us at the
named corners. At 125 C the bypass device, whose gate is at vss while slow is high, leaks
from the falling gate to d at vss and speeds the fall further (gate fall 3.8 us at slow and
1.2 us at fast_hot, against a rise of 14.3 and 6.3 us). While the gate rises, d sits at nbd
and the device's gate is below both its ends, so it is off. The second review asked for a
current ramp of at least 5 us at the fast corner. A step up meets that, and a step down does
not (open items).

Design failures met
-------------------

Shared header ring too nonlinear
  A ring whose inverters all sat on one starved header rose in frequency far
  slower than its current. The header voltage rose with the current and the
  cross-coupled pairs fought harder, so the tuning gain per band would have
  fallen by about half from band 0 to band 15. Every node got its own pmos and
  nmos source instead, which swings it over the full supply.

Ring nodes named like band bits
  The second side of the ring was named b1 to b4, which shorted three ring
  nodes to the band inputs b1 to b3 and latched the ring. The ring nodes are
  now ra1..ra4 and rb1..rb4, and the band measurement fails when ngspice
  reports an ``.ic`` on a missing node.

Ramp capacitors dragged the bias
  With 0.5 pF per cell charged from a 10 uA copy of nbf, a step of three cells
  pulled the other cells' gates down and took tens of nanoseconds to recover.
  The capacitor is now 0.1 pF behind 100 Mohm, and the nbd copy carries
  40 uA (320 uA today, for its noise).

Floating decoder nodes at the fast corner
  At the fast corner the operating point failed with most cells on, even with
  an ideal bias and the ring nodes held by sources. The NOR and AOI21 gates of
  the first decoder left the node between their two series pmos floating
  whenever both inputs were high. At -40 C the off devices leave such a node
  with a few pS to the rest of the circuit, Newton threw it far outside the
  supply and the compact model returned NaN. The decoder was rebuilt from
  pass-gate muxes with no stacked nodes, and the bias's (fast or pd) gate
  became a mux as well.

Complementary vtoi set the corner spread
  The first vtoi put a pmos and an nmos on vctl against the rails. Their
  absolute currents moved far more over corners than the band cells, so band 0
  moved between the slow and fast corners by several band steps. vtoi
  became the degenerated nmos pair referenced to nbf.

Ring frequency per current inverted over corners
  With the ring's latch on the main sources, the slow corner was the fastest
  and the fast corner the slowest, while the supply current hardly moved with
  the corner. While a node rose, its cross-coupled nmos, still held on by the
  opposite node, drained it into an nmos source carrying the same current as
  the pmos one, so the edge moved only as fast as that fight was lost. With
  the latch on its own sources at a quarter of the main current, it returns
  about a tenth of the charging current and the corners fall in their usual
  order.

Common-mode latch at start-up
  With the quarter-strength latch and no kick, the ring could stay in the
  common-mode state from both the equal and the mid-rail start. The shared
  sources had hidden this, because an equal-strength latch leaves the nodes
  near mid-rail, where the ring starts by itself. The kick stacks on ra1 were
  added.

Floating kick stack node at the fast corner
  In the common-mode state the middle node of the stack that is off floats,
  and at the fast corner with band 15 the operating point failed with NaN in
  every node, as the first decoder's stacked nodes did. Each middle node was
  first tied to its source node through 1 Mohm. The ties served only the
  simulator and were removed. The band runs then converge at slow (where band
  11 had failed) and at fast (band 3) with no aid in the deck beyond its shunt
  on every node (blocks bench, schematic).

Start-up run aborted at the fast corner
  With a largest time step of 5 ps the start-up run stopped with a time step
  too small on pb. The bench now uses 2.5 ps, as the band runs do.

Start-up bench over its CPU budget
  A fixed 200 ns run at 2.5 ps took 436 to 525 CPU seconds a corner in a whole CI run.
  Larger fixed steps stopped with a time step too small on an edge of op or on early in
  the start, 3.5 and 4 ps at fast and 5 ps at typical, and once the iteration had failed no
  smaller step recovered. Neither gear, KLU, 100 iterations a step nor a smaller trtol
  changed that (design runs). A charge tolerance of 1e-16 C with trtol 1, as in the settle
  bench, lets the step follow every edge, but takes 500 to 740 points a nanosecond while the
  ring runs, more than the fixed step. The bench now stops once both starts are decided,
  takes 4 ps at ss, where op's edges take twice as long, and keeps the fine tolerance for
  the whole run of a ring that has given no edge, where nothing else moves.

vtoi reference moved with temperature
  vref was first 10 uA into 35 kohm. With the earlier bias, whose unit rose
  with absolute temperature over R, I R moved vref with temperature and
  shifted each corner's tuning curve along vctl. vref became a 3-fin nmos
  diode, and Rdeg went from 2 to 1.5 kohm for the faster ring. With the
  present bias 10 uA into a resistor of the filter's kind would hold as well
  (see Open items).

Band step too large at the slow corner
  The band cells keep their share of the header current over the corners
  while the vtoi slope goes as 1/Rdeg, so the ratio of step to span at slow
  was about 1.25 times the typical one, and with 12-fin cells it came close to
  the 0.6 of the band plan. The cells went to 11 fins (55 uA) and the base to
  177 fins.

Oscillator range at the crossings
  With the earlier bias the unit rose with absolute temperature over R, and
  the oscillator left its range at both crossings (band 0 above 3.5 GHz at
  fast_hot, band 15 below 4.5 GHz at slow_cold). The bias cell now forces a
  zero-TC diode voltage across its resistor (Bias cell, section Design
  failures met), and both crossings meet the range with margin (table above).

Ramp run stopped after the code edge
  The band DAC's ramp run stopped a few tens of picoseconds after the code edge with a time
  step too small at the bias cell's src node. It did so with trap and with gear, and with a
  largest step anywhere from 200 ns down to 10 ps; only a 1 ps step got through. With the
  charge tolerance at 1e-16 (chgtol, 1e-14 by default) the run passes at 50 points a time
  constant, in about 3 CPU seconds.

Band table read low after each vctl step
  The band runs held each vctl point for a 0.25 ns settle and a 1.4 ns window. The
  ring's frequency follows a vctl step with a tail of about half a nanosecond through
  vtoi, so the window's mean read 0.2 to 0.3 % low after the 0.13 V steps (bands 0 and
  15 at typical, against a 2 ns settle). The runs now settle 0.7 ns after a step of
  more than 50 mV and 0.3 ns after the 40 mV steps to the compliance ends, and count
  over 0.8 ns. That reads within 0.04 % of the long settle in 6.8 ns of run a band
  instead of 9.05 ns. A 3 ps largest step saved another fifth of the CPU, but two of
  the 16 band runs at the fast corner stopped with a time step too small at the bias
  cell's src node, so the step stays 2.5 ps.

The short band plan at 3 ps
  To cut the CPU of the benches that run the band table (blocks, qdiv_lock and the
  searches), the short plan was tried at a 3 ps largest step at every corner but the fast
  ones, with a run that stopped going again at 2.5 ps. At typical and slow_cold (``signoff
  sim`` of the blocks bench, development runs on a loaded machine) no run stopped, but the
  gains of single bands moved by up to 2 % against the 2.5 ps runs of the whole CI run of
  commit 1ed645e (band 6 at typical 1.7348 against 1.7728 GHz/V) and the overlap fell from
  58.29 to 57.34 %: two periods a window read with the coarser grid scatter. The band runs
  took 305 CPU seconds against 315, a saving lost in the machine's load. The change was
  not kept.

Open items
----------

* vtoi's reference is a 3-fin diode, which falls as the temperature rises at a
  constant unit. 10 uA into a resistor of the filter's kind would now hold,
  since the unit goes as 1/R, but that change has not been run.
* A released step down moves the oscillator far faster than a step up, because the cell's
  current falls within the top of its gate's swing (0.06 to 0.95 us from 10 to 90 % at
  fast_hot). Around the model fitted at typical it peaks at 475 ps and -1402 ppm while the
  outputs run (logic bench at typical, commit 3467af2, doc/logic.rst). A current ramp that
  follows the gate, for example a cell degenerated enough to be linear in its gate, or a
  slower fall, would need the band DAC reworked, and no released step has been simulated on
  transistors.
* The ring's noise with the latch sources and the ninefold sizing has not been
  estimated.
* The duty cycle and skew of op and on, and the ring's frequency per header
  current, have no committed bench.
* Both pairings of passives against transistors miss the range (section
  Crossings).
