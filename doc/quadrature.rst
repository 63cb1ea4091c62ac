Quadrature bench
================

The quadrature bench measures the four output phases as the integrator gets
them: the transistor oscillator drives the divider through its own output
buffers, the divider drives the release gate, the tap buffer and its three
dummies, and the release gate drives the four output buffers, each into its
20 fF. Every device of the oscillator, the divider with its tail DAC, the
release gate, the tap and dummy buffers and the output buffers draws its own
threshold offset, with sigma vt_sigma_1fin/sqrt(nfin) from fixed seeds 1 to
20, so op and on carry the oscillator's own skew into the divider.

How a run goes
--------------

The path is held in lock as the loop holds it: slow and rel high, byp low,
the feedback divider counting at ratio 18 behind the tap buffer, and vctl on
the loop filter's node behind 1 Mohm from a source that stands for the pump.
The reference pin is held low behind its 1 kohm and input buffer, because
the judged cycles lie between two reference edges.

1. **Band search.** The blocks bench's short band plan runs on the cells
   without offsets at 0.22, 0.35 and 0.48 V, with slow low as in the
   searching state. It starts from the typical corner's picks and steps
   until the bands either side of each target's middle are measured, then
   picks the one whose vctl lies nearest 0.35 V. Between the three points it
   interpolates as the blocks bench does between its five, so the pick and
   its vctl are those of the whole table (bands 8, 3 and 5 at typical, at
   0.3474, 0.3167 and 0.3816 V, against 0.3466, 0.3176 and 0.3810 V in the
   blocks bench of the whole CI run of commit 8647f1e).
2. **vctl for each seed.** A seed's offsets move the oscillator by up to
   5 % at a fixed vctl (seed 3 at typical runs at 4.283 GHz where the
   nominal cells give 4.497 GHz), so each seed first runs a probe of the
   oscillator and divider alone at the search's vctl. vctl is then moved by
   the probe's error over the band's gain. The main run must land within
   0.2 % of 4.5 GHz, or it runs again with vctl from the secant of the two
   runs.
3. **Main run.** The whole path starts from the operating point with the
   ring kicked, the divider's first stage decided, the release gate's flops
   released and the feedback divider held in reset with its inner nodes at
   0 V for the operating point, which failed at slow and fast with them free.
   The feedback divider leaves reset at 50 ps. From 0.3 ns on,
   two output cycles of each phase are judged, each phase over its own
   periods. The first seed runs alone. Every later probe starts its operating
   point from the first seed's probe through ``.nodeset``, and every later
   main run, the nominal ones too, from the first seed's main run.
4. **Nominal runs.** The cells without offsets run at 3.5 and 4.0 GHz (1.75
   and 2.0 GHz out) on the bands the search picks for ratios 14 and 16, at the
   search's vctl.

The I/Q error of a run is the largest error of the four quarter spacings
(I to Q, Q to Ib, Ib to Qb and Qb to I), each the mean over the judged
periods of the rise-to-rise phase less 90 degrees. A swapped pair reads about
180 degrees. The duty of each phase is taken at half the supply. The bench
prints the worst over the seeds and the nominal runs with the seed that sets
it, the seeds' spread, the largest change between the window's two halves,
and each seed's vctl and figure.

Results
-------

From ``signoff sim signoff/fabricpll.toml quadrature --corner C`` at commit
0bf763b (schematic), which runs each corner at the normal wire load and with
every quadrature wire load doubled (cwire_quad 0.3 fF):

======================================  =============  ===========  ===========  ===========
Figure (20 seeds and two nominal runs)  Limit          typical      slow         fast
======================================  =============  ===========  ===========  ===========
Band picked for 4.5 GHz, search's vctl                 8, 0.3474 V  9, 0.3386 V  8, 0.3230 V
vctl set over the seeds (V)                            0.240-0.483  0.247-0.474  0.196-0.476
I/Q error, worst (seed)                 at most 3      73.0 (8)     57.6 (12)    77.5 (8)
Median of the seeds' worst (deg)                       6.96         7.41         6.97
Seeds over 3 degrees                                   17           19           17
Quarter error, sigma over seeds (deg)                  20.6         12.6         24.5
Duty, lowest (seed)                     at least 47.5  28.2 (12)    31.8 (12)    26.8 (12)
Duty, highest (seed)                    at most 52.5   51.7 (1)     51.1 (8)     52.0 (1)
Nominal 1.75, 2.0 GHz, I/Q error (deg)                 0.13, 0.09   0.19, 0.19   0.12, 0.13
Nominal 1.75, 2.0 GHz, duty (%)                        49.1         48.4-48.5    49.2-49.3
Largest change between halves (deg)                    0.23         0.19         0.64
Largest frequency error, main run                      0.13 %       0.19 %       0.17 %
CPU of the run (s)                                     978          879          1072
======================================  =============  ===========  ===========  ===========

With every quadrature wire load doubled the I/Q error is 71.2, 57.6 and 76.8
degrees (seeds 8, 12 and 8), the lowest duty 28.5, 31.5 and 27.0 % (seed 12)
and the highest 51.8, 51.2 and 52.0 %. Only duty_high and mismatch_samples are
met. Seeds 8 and 12 put ib about 70 degrees late with a duty near 28 %, which
the plot below shows. Their oscillators need vctl at the window's ends, but
their divider's offsets set the error: seed 12 at typical gives 18.6 degrees
and 43.6 % with the divider's offsets alone and 1.0 degree and 49.1 % with the
oscillator's alone (design runs as below).

.. image:: plots/quadrature-phases.png

The plot is seed 12 at the slow corner from the run above
(``benches/quadrature.py --replot`` on its folder); ``make quadrature-plot``
makes it again from a whole run at slow.

Wire loads
----------

Nothing analog is drawn on ASAP7 here, so the layout margin of the path is
given as the same benches with every quadrature wire load (cwire_quad, 0.15 fF
on each net of the divider, release gate and buffers) at two, three and four
times its value. The 1x and 2x quadrature figures are the runs above, the 1x
and 2x divider lock and the 1x start-up figures come from the whole CI run of
commit 8647f1e (the cells have not changed since), and the rest from
``make wire-sweep`` at commit 7c0d727, whose table is ``doc/wire-sweep.csv``
(schematic, every run named there).

=====================================  ========  ========  ========  ========  ===========
Margin (row, limit), typical           1x        2x        3x        4x        Fails at
=====================================  ========  ========  ========  ========  ===========
I/Q error, worst seed (at most 3 deg)  73.0      71.2      69.4      67.5      1x
Duty, lowest (at least 47.5 %)         28.2      28.5      28.9      29.2      1x
Duty, highest (at most 52.5 %)         51.7      51.8      51.9      52.0      beyond 4x
Divider lock margin, worst band end    20 (b)    20 (b)    20 (b)    20 (b)    beyond 4x
Divider start-up (at most 256 ns)      17.32     17.32     17.32     17.32     beyond 4x
=====================================  ========  ========  ========  ========  ===========

=====================================  ========  ========  ========  ========  ===========
Margin (row, limit), slow              1x        2x        3x        4x        Fails at
=====================================  ========  ========  ========  ========  ===========
I/Q error, worst seed (at most 3 deg)  57.6      57.6      55.7      53.4      1x
Duty, lowest (at least 47.5 %)         31.8      31.5      31.7      31.9      1x
Duty, highest (at most 52.5 %)         51.1      51.2      51.2      51.2      beyond 4x
Divider lock margin, worst band end    20 (b)    20 (b)    20 (b)    20 (b)    beyond 4x
Divider start-up (at most 256 ns)      27.63     27.64     26.91     26.91     beyond 4x
=====================================  ========  ========  ========  ========  ===========

=====================================  ========  ========  ========  ========  ===========
Margin (row, limit), fast              1x        2x        3x        4x        Fails at
=====================================  ========  ========  ========  ========  ===========
I/Q error, worst seed (at most 3 deg)  77.5      76.8      75.9      75.0      1x
Duty, lowest (at least 47.5 %)         26.8      27.0      27.1      27.3      1x
Duty, highest (at most 52.5 %)         52.0      52.0      52.1      52.2      beyond 4x
Divider lock margin, worst band end    20 (b)    20 (b)    20 (b)    20 (b)    beyond 4x
Divider start-up (at most 256 ns)      9.12      9.12      9.12      9.12      beyond 4x
=====================================  ========  ========  ========  ========  ===========

(b) marks a bound: every band's lower and upper end held lock out to the
divider bench's largest step, 20 % beyond the band's span, so the edges lie
further out at both ends of every band (doc/qdiv.rst). The I/Q and duty rows
already fail without any extra wire, and the extra wire moves them by at most
5.5 degrees and 1 point over 4x. The highest duty creeps up by about 0.07 points
a multiple at fast and would reach 52.5 % near 9x at that rate, which the
sweep has not run.

CPU
---

The main run holds every transistor of the path, each BSIM-CMG device with two
inner nodes, and takes the 2.5 ps step throughout, so its CPU follows its
length. A run of one corner and wire load printed 879 to 1072 CPU seconds in
the runs above (six side by side on this 8-core machine) and 1137 to 1388 s
inside the whole CI run of commit c0dcac1, against the 600 s that the bench
is given, so the bench stands in the CPU budget's entry of
``signoff/pending``. Of that the band search took 112 to 141 s, and each seed
30 to 45 s for its probe and main run. At the fast corner a run that stops
with a time step too small goes again at 2 ps (three of 22 in the run above). Two output
cycles read within 0.07 degrees of four (typical, seed 3, design run), and
each cycle scatters by about 0.1 degrees with the time step. A 3 ps step
moved the quarters by up to 0.06 degrees for 9 % less CPU and 4 ps by up to
0.3 degrees, so the step stays at 2.5 ps.

A main run started from its own probe's operating point stepped gmin at every
start, since the probe's deck holds no release gate, output buffers or
feedback divider and leaves their nodes without a guess. The later main runs
therefore start from the first seed's main run, on the nodes that the sources
and the ``.ic`` leave free, and the bench stops if a log it takes a start from
holds no readable operating point. The band search's decks save only the
vectors they write. We ran ``taskset -c 6,7 signoff sim
signoff/fabricpll.toml quadrature --corner typical`` (schematic) on the tree
of commit 0fb09d0 and then on today's uncommitted tree with this change, each
on the same two cores while other work ran on the rest of the machine. The
command runs the normal wire load (1x) and the doubled one (2x):

=================================  ===========  ==========  ===========  ==========
Figure                             1x before    1x after    2x before    2x after
=================================  ===========  ==========  ===========  ==========
CPU of the run (s)                 502          357         519          355
Band search (s)                    60           60          60           60
Main runs that stepped gmin        22 of 22     3 of 22     22 of 22     3 of 22
=================================  ===========  ==========  ===========  ==========

The main runs that still step gmin (as their logs note) are the first seed's
and the two nominal runs, whose bands and ratios differ from the first seed's.
Every other printed figure agreed within 0.004 (I/Q error 73.030 against
73.026 degrees at 1x and 71.178 against 71.175 at 2x), vctl and the number of
main runs were the same, and each seed's quarters agreed within 0.011 degrees
(seed 8, whose four spacings are all about 70 degrees off). Both runs printed
far less CPU than the whole CI run of commit c0dcac1, so only the difference
between them carries over.

Where the error comes from
--------------------------

At the slow corner the divider's own offsets set most of the error. Development
runs of seeds 1 and 2 with the offsets on one group of cells at a time (slow,
``benches/quadrature.py --mismatched``, schematic, the bench as in commit
0bf763b but for its start state, which moves no figure by more than 0.01
degrees) gave:

=====================================  ==============  ==============
Offsets on                             Seed 1          Seed 2
=====================================  ==============  ==============
every cell                             7.53 deg        8.09 deg
oscillator only                        0.32 deg        0.28 deg
divider only                           5.29 deg        4.67 deg
release gate, tap, dummies, buffers    2.56 deg        not run
=====================================  ==============  ==============

The oscillator's skew between op and on adds little, because the divider's
injection devices see op and on through buffers whose edges are fast beside
the divider's own. The release gate and buffers add several times what the
ideal-source runs of doc/buffers.rst gave (0.86 degrees worst over 20 seeds at
slow), because the divider's edges into them are far slower than the 25 ps
edges of those sources. Without offsets every phase has a duty of 48.3 to
48.5 % at slow, which leaves 0.8 points for mismatch above the 47.5 % row.

Attempts on the divider
-----------------------

Each attempt changed a copy of the cells only, and was run as above with the
divider's offsets alone at slow, seeds 1 and 2 (seed 5 as well in the first).
None is in the cells.

1. **Header tails and core four times wider, footers left.** Drivers, latches,
   rail latches, injection devices and both stages' header and footer devices
   at four times their fins, but the footer diode scaled with them, so only
   the header tails carried four times the current. The I/Q error fell to
   0.28 to 0.71 degrees (seeds 1, 2 and 5) and the duty rose to 60.5 to
   63.2 %. The same at twice the fins gave 0.76 degrees and 54.0 to 55.8 %
   (seed 1). The divider's p and n strength sets the duty, and a strong pull-up
   takes most of the mismatch out.
2. **The whole core and both tails two and four times wider, balanced.** The
   same devices with the footer diode kept, so both tails carry the scaled
   current. Twice: 3.94 and 3.76 degrees, duty 47.45 to 49.53 %. Four times: 3.04
   and 2.92 degrees, duty 47.54 to 49.17 %. Four times the divider's current and
   area took out only about 40 % of its error.
3. **Both tails two and four times wider, core left.** With the stages' current
   raised and their devices unchanged, the divider no longer divides by two at
   slow (seed 1: yi rises at intervals of 0.13 to 0.40 ns), so the
   measurement fails.

The row needs a divider whose edges into the release gate are much faster than
today's current-starved ones, or a duty and I/Q trim. Attempt 1 shows that a
stronger pull-up takes the error out; a balanced version of it must keep the
duty inside 47.5 to 52.5 % at every corner and the lock range and tail step
rows of the divider, which none of these attempts has been run against.
