Whole-loop decks
================

The loop and cycles benches run the whole PLL on transistors from ``cells/pll.sp``.
``fabricpll.loop`` builds both decks. The band and the vctl preset come from the
bench's own oscillator runs at the corner. ``fabricpll.loop.search_band`` walks the
band code from its top bit as the logic's search does, measuring each band it tries
(bias, vtoi, vco and the divider as load) at 0.22, 0.35 and 0.48 V, and takes the code
it ends on or the one above, whichever locks nearer the window's middle. At ratio 16
and typical that is four oscillator runs (bands 8, 4, 6 and 5, ``searched_bands`` of
the loop bench) against the sixteen of the whole band table. Up to five runs at a
fixed vctl then refine the preset by secant steps until the oscillator alone is within
20 ppm of ratio x 250 MHz.

The reference reaches the PLL as it would on the chip, through a driver. A pulse
source with 20 ps edges drives two inverters (2/3 and 4/5 fins) on their own supply,
so the PLL's power leaves them out. The ref pin carries 2 fF of bench routing beside
its own wire load. Inside
the PLL the reference passes its input buffer (a qbuf) before the PFD and the release
gate, and fb passes an identical buffer before the PFD, so the loop aligns the two
pins. A short run of the driver into the pin's load gives its delay, which the deck
takes off the source's edge time.

Each bench then makes two transients of the same deck, a probe and the closed-loop run.
In the probe the reference is held low, the TSPC is held in reset by fbsync for the first
6 ns and the release gate opens at 0.5 ns. Both runs read the oscillator's free-running
frequency over the same window, from 2 to 7.5 ns, after the start has settled and before
the first reference edge. The frequency is the least-squares slope of op's rising-edge
count against time, which is good to about 5 ppm over the window's 22 periods, where the
first and last edge alone scatter by some 40 ppm at the 3 ps step.

The whole deck runs about 0.07 to 0.09 % slower than the oscillator alone
(``probe_error_ppm``), so the probe moves vctl along the band table's gain onto the
target. The probe also gives fb's first rising edge, about ratio / 4 output cycles after
the reset is released. The probe's deck ends itself (``stop when``) as soon as fb has risen
past 0.9 vdd. If fb never rises, the run ends two output cycles after the edge was due and
the probe fails. Because the ring starts at time zero,
that edge scales with the ring's period, and the closed-loop run places the reference's
first edge at the pin the start offset ahead of the scaled edge (100 ps for the loop
bench, 20 ps for the cycles bench).

The closed-loop run reads its own window before the reference's first edge and prints
it as ``start_offset_ppm``, op against ratio x 250 MHz. What the probe's step along the
table's gain leaves shows there, a few ppm at typical. The loop bench gives the model
that start: its band law is scaled so that it runs ``start_offset_ppm`` off the target
at the run's vctl. The benches also print the start error that the run itself measured.

No run of the whole deck solves an operating point. Each starts with ``uic`` from the
operating point of the analog cells alone, the ring kicked apart, vctl and C1's node
at the preset, and the clock paths, the PFD, the release gate's flip-flops and the
window comparator's outputs at their idle levels. Closing the loop block by block,
section "Starting the whole transistor deck", gives the method and the failures
that led to it. Every output phase drives 20 fF, and pd, fast and preset are low
while slow is high.

Operating points and shunts
---------------------------

The decks carry no shunt on every node. ``spice.OPTIONS`` sets only the integration
method, because every stack node of the cells has a DC path in normal operation: the
divider's band decode and tail DAC are built from pass-gate muxes with single switches
(Quadrature divider, section Tail DAC), and the release gate's run and pass requests are
each two pass-gate ANDs in place of a NOR3, whose pmos stack floated while byp was high or
the phases were released. The nodes that still sit between two devices that are off
together are these:

=========  ===============================  ==================================  ==========================================
Cell       Nodes                            When                                Why they are left
=========  ===============================  ==================================  ==========================================
vco        stp, stn of the kick stacks      the common-mode state only          a tie to either end turns the stack into a
                                                                                lone switch against ra1's own edges
vco, qdiv  ring sources (pt, nt, pl, nl),   pd high                             every current is cut in power-down and
           idle unit cells, stage tails                                         neither cell has a pd input
vtoi       vs, vsr                          pd high                             as above
lpf        tail                             pd high                             as above
tspc       dynamic and stack nodes          by design                           dynamic logic; its decks start with uic
pfd        middle nodes of NAND and NOR     both inputs off                     static gates; the PFD decks converge
           stacks (xu_s, yu_n, a_s, r_s)
release    gate_*_x, out_*_x, refgate_x     both inputs off                     NAND stacks in the measured phase path
=========  ===============================  ==================================  ==========================================

vctl and C1's node have no DC path but the pump's output resistance and leakage, which is
the loop's integrator.

Each deck kind was checked at typical, slow, fast, slow_cold and fast_hot with its
operating point alone: the deck as its builder writes it, with its analysis replaced by a
0.3 ps transient so that ``.ic`` holds as in the real run (design runs with a script kept
outside the repository, cells of commit 349a8e7). The decks that start with uic were run for
20 ps instead.

=====================================  ==============================  =========================
Deck kind (builder)                    Operating point without shunt   Shunt now
=====================================  ==============================  =========================
bias (``bias.deck``), both starts      all five corners                none
bands, all 16 codes (``bands.deck``)   all five                        none (was 10 Gohm)
pump currents, PFD and pump, preset    all five                        none (was 10 Gohm)
window comparator (``wincmp``)         fails at slow_cold              1 Tohm
TSPC (``tspc_check.deck``, uic)        all five                        none
release gate and buffers, quadrature   all five                        none
quadrature path, probe and main        typical, slow, fast, with the   none
(``quadrature_path``)                  feedback divider's inner nodes
                                       held at 0 V by .ic
divider lock (``qdiv_lock.deck``)      all five                        none (was 10 Gohm)
divider at one input (``--startup``,   first step fails at slow        1 Tohm
``--quality``)
oscillator fit, settling run, curve    all five                        none
analog core (``loop.core_deck``),      all five (comparator apart)     none (was 1 Tohm)
oscillator, driver, whole loop (uic)
window comparator at the loop's start  all five (DC sweep)             1 Tohm
(``loop.window_deck``)
loop filter admittance                 all five                        none
ring sensitivity (``isf.ring_deck``)   all five                        none (was 10 Gohm)
start-up reference                     all five                        none
start-up, power-down state             fails at slow_cold              10 Gohm, that run only
behavioural loop, behavioural blocks   all five                        none
behavioural loop, all cells            slow and fast_hot only          none
=====================================  ==============================  =========================

The analog core's operating point (the start of every whole-loop run) failed at the fast
corner (vctl 0.323 V) and at typical (0.381 V, the loop bench in a clean-clone CI run of
commit d7b33ce) with no shunt once the merged cells ran: the window comparator's hysteresis
gives Newton more than one pull, and guesses on hi and lo by ``.nodeset`` did not mend it at
typical. The core deck now leaves the comparator out; it sees only nb and vctl, both on gates,
so ``loop.window_deck`` solves it with its bias alone, by a DC sweep of vctl from the window's
middle (where its operating point converges at every corner) to the start's vctl, and the
whole deck starts from both results. That sweep carries the window comparator decks' 1 Tohm
shunt, which moves none of its nodes by more than 1 uV; the core deck carries none. Both
decks were run at all five corners at the loop bench's start (development runs of commit
ce80e24). The divider lock deck stopped at the fast corner with no shunt at a 3 ps step, which
2.5 ps mends (Quadrature divider, section Operating point).

The behavioural loop with every block on transistors solves the whole PLL's operating point,
which fails at typical, fast and slow_cold with 1 Tohm as well; no row uses that deck. The
noise bench's decks carry no shunt either, and its ``.noise`` decks were run at slow_cold
without one (noise bench, development run); the kit tables (``scripts/sweep_tables.py``),
whose every node is held by a source, were not rerun.

Where a shunt stays, its share was measured once against the same operating point with
the shunt ten times larger, or without it at a corner that converges both ways:

* Window comparator deck: 1 Tohm moves no comparator node by more than 1 uV (typical
  against none, slow_cold against 10 Tohm), nbf by 7 and 8 uV.
* Divider at one input: 1 Tohm moves no divider node by more than 1 uV (typical against
  none). At slow 10 Tohm fails as well.
* Start-up: with pd high every current of the vco and the divider is cut, and the
  power-down operating point converges at slow_cold only with 10 Gohm. That operating point
  is solved alone, and the start-up runs start from it with every node held by ``.ic``, so
  no shunt is in their transient. The shunt moves mostly the nodes listed above for pd high,
  the divider's unit cells by up to 32 mV (typical, against none). Started from the
  shunt-free operating point at typical, the start-up bench gives 30.59 ns and 17.32 ns
  against 30.83 ns and 17.32 ns (design runs of the cells of commit 349a8e7).

The shunts taken out carried a share of their own. At typical the band decks' 10 Gohm held
nbf 0.73 mV and the band cells' gates 0.62 mV low, and without it bands 0, 7 and 15 run 0.7
to 0.95 % faster at 0.22, 0.35 and 0.48 V (for example band 0 at 0.22 V, 2.6976 against
2.7233 GHz). In the whole-loop decks, with slow high, 1 Tohm held the band cells' gates 77 to
82 uV low behind their 100 Mohm. Every bench's figures move by that much once it runs
without its shunt, and the figures in these notes that predate commit 349a8e7 were taken with
them (design runs of the band deck and of the analog core at typical, with and without the
shunt).

Failures met
------------

Operating point of the whole deck
  With only vctl and the ring nodes set, the operating point failed (gmin stepping,
  source stepping and the transient ramp all gave up, with every node at nan). Taking
  blocks out one at a time showed that the release gate alone breaks it while rel is
  high, and that the PFD and the window comparator together break it even then. Their
  latches have no preferred state at DC. The deck now starts with rel low and the
  release flip-flops cleared, raises rel at 0.5 ns, and pins the PFD and comparator
  outputs. The divider's outputs then start the release gate, as they do in a real
  start. The transient ramp that ngspice tries last (optran) converged once, but
  with vctl pumped well away from its preset, because ``.ic`` does not hold nodes
  during that ramp, so it is not used.

Time step on the reference node
  With the first start state (release gate open from the start) a 5 ps maximum step
  stopped the run early with "Timestep too small" and trouble at node ref, and a 2 ps
  step ran through. These step trials were made on earlier decks during development,
  and the present benches do not repeat them. Both benches used 4 ps, about 56 points
  per period at 4.5 GHz, until the fast corner ran with the uic start. There every 4 ps
  run stopped within 1.5 ns, so both benches now use 3 ps (see the note on the start in
  the loop method).

Power-up fb edge latched the PFD
  The first cycles run drifted far from its start offset, and one reference cycle
  counted an extra oscillator cycle. Its probe showed an fb edge shortly after the
  start, although fbsync held the TSPC in reset. The synchronised reset reaches the
  TSPC's output flip-flop only after six clk edges, so the counter's power-up state
  made one fb edge, and the PFD held dn high until the first reference edge and
  pulled vctl down. The TSPC's fb driver now gates fb with rst, so fb is low
  as long as rst is high (see the TSPC note). That run was on the earlier TSPC cell
  and is not repeated.

Tighter tolerance for the charge
  The cycles bench first ran with a tighter reltol than the default, because the net
  pump charge over ten cycles is a few femtocoulombs on 83 pF. Its operating point then
  failed in the loop run (the probe, at the default tolerance, had passed). The bench
  runs at the default tolerance, and the charge is read from the two capacitor voltages
  averaged over 20 ps at each end of the window. The tighter run was a development
  trial and is not repeated.

The loop run stopped short
  The loop bench at typical, ratio 16, with the 4 ps step stopped near the end of its
  run with "Timestep too small" and trouble at node ref, on a falling edge of the
  reference. The ref pin was a net with no capacitance of its own, fed through
  500 ohm onto gates, and ref-gated devices in the PFD and the release gate left stack
  nodes floating behind it. The pin now carries its wire load, enters through the
  reference input buffer of the architecture, and is driven in the benches by the
  two-inverter driver above. The next loop run fed that driver through 500 ohm and
  4 fF, held the TSPC reset for 10 ns and ran 44 reference cycles after the start
  edge. It ran through and met the edge error.

Time step of 5 ps
  To save CPU we tried a 5 ps step with the driver in place, fed through 500 ohm. With
  4 fF at the driver's input the loop run stopped on the first reference edge, with
  trouble at node refin (500 ohm on 4 fF is 2 ps). With 20 fF there the probe stopped
  early with trouble at node vdd. Both benches stay at 4 ps, about 62 points a period
  at 4 GHz, which has run through every probe and loop run so far. The 5 ps trials
  were development runs and are not repeated.

Trouble at the driver's input node
  The source first reached the driver through 500 ohm. With 4 fF on that node the
  5 ps run above stopped on its first reference edge. With 20 fF the 4 ps loop run
  (48 cycles) stopped late in the run with "Timestep too small" and trouble at node
  refin, just before a rising edge, while the source was flat. The pulse source now
  drives the first inverter's gate itself, so the pin still sees a real driver's impedance
  and edges and the deck has no resistor node left in front of it.

Frequency error of the 44-cycle run
  The 44-cycle run met the edge error but not the 100 ppm frequency limit over its last
  16 cycles. The edge error was still drifting across that window, which is the slow
  tail that the filter's zero gives the phase-step response (the architecture's linear
  model gives 100 ppm by 290 ns). The window's slope falls fast after the undershoot's
  bottom, so the bench now runs 48 cycles. The 44-cycle runs were made on earlier decks
  and are not repeated. With the source driving the driver's gate directly and the TSPC
  reset held for 6 ns, the loop bench at typical ran through 202 ns (``signoff sim``
  loop bench, ``make lock``, schematic): start error 100.1 ps, last 16 cycles within
  2.54 ps, 37.7 ppm, static phase 0.98 ps, 1970 CPU seconds for the probe and the loop
  run and 2152 s for the whole bench.

The loop run started 190 ppm fast
  In the CI run of commit 6812d76 the loop bench (typical, schematic) ended 17.47 ps off
  over its last 16 cycles and the model differed from it by 11.02 % of the step, with
  the difference near -7 to -10 ps from the 20th edge on. The cause was the start. The
  ``uic`` start leaves the bias amplifier's output pb about 0.5 mV high and vtoi's
  reference vref 0.55 mV high, and they recover in about 3 and 12 ns. Until then the
  ring runs slow, about 220 ppm at first. The probe read the ring from 2 ns to its first
  fb edge near 8 ns, in the middle of that recovery. On a development run of the
  free-running deck at the loop bench's lock point (typical, TSPC held in reset) the
  probe's reading gave -1064 ppm where the same deck ran -888 ppm from 25 to 39 ns and
  was still rising, so the probe's step put the settled deck some 190 ppm fast. A type-2
  loop started off by a fraction d keeps about d/wc of phase, 0.05 ps a ppm here, which
  decays over about 530 ns, so a 200 ns run ends on that tail. Replayed in Python on the
  fit and start of the new run below, the model started 190 ppm fast ends at -17.48 ps,
  where the old run ended. The bench's model had been put exactly on frequency, so it
  could not follow. pb and vref now take a start trim like the slow nodes, the probe
  and the loop run read the same free-running window from 2 to 7.5 ns, and the loop
  run's own reading is the model's start.

The loop bench stopped after its run
  In the clean-clone spec run of commit ee4e103 (``signoff run --only spec``) the loop
  bench's closed-loop run ended (start +9.63 ppm, largest edge error 7.68 ps, 42.4 ppm,
  static phase 7.15 ps over the last 16 cycles), and then the bench stopped with "band run
  stops at 3.82 ns, before its last window", so the three loop rows had no value and the
  spec check failed. The CI run of commit f0990f5, which gave the search that plan, had
  failed its spec check too; the part of its output on record does not name the item.
  Since the band search took the blocks bench's short plan, the search's band run is
  3.8 ns long, and the bench read that run again with the long plan's windows for the
  model's band law. The search now hands on the picked band's curve (``points`` and
  ``curve`` of the lock point), the model takes it, and no run is read twice;
  tests/test_loop.py checks that the curve comes through.

Loop bench figures
------------------

Before is the CI run of commit 6812d76 (``signoff run``, loop bench at typical,
schematic). After is ``signoff sim`` of the loop bench at typical on commit 6df15ff
(schematic, the model from the same start, 3 ps step), with the machine loaded by about
eight runs. At 3.5 ps is ``signoff sim`` of the loop bench at typical on commit e97780e,
which runs the probe and the closed loop at a 3.5 ps maximum step (same deck otherwise,
machine loaded by two to six runs). At 4 ps is a development run of the same bench with a
4 ps step, outside the sign-off, while a CI run's fault reruns loaded the machine; the bench
now takes 4 ps.

================================  ==========  ============  ============  ============  ====================
Figure                            Before      After         At 3.5 ps     At 4 ps       Row
================================  ==========  ============  ============  ============  ====================
Start (``start_offset_ppm``)      not read    +2.21 ppm     -18.46 ppm    -38.25 ppm
Largest edge error, last 16       18.06 ps    7.388 ps      6.737 ps      6.625 ps      at most 20 ps
Output frequency error, last 16   21.7 ppm    42.56 ppm     44.31 ppm     43.13 ppm     at most 100 ppm
Static phase, last 16             17.47 ps    6.825 ps      6.109 ps      6.137 ps      at most 3 ps (stretch)
Model against the whole loop      11.02 %     2.17 %        2.00 %        1.90 %        at most 20 %
Model's mean error, last 16       not read    -8.42 ps      -7.46 ps      -6.50 ps
Whole bench CPU                   not read    1580 s        1295 s        1286 s
================================  ==========  ============  ============  ============  ====================

The 3.5 ps bench took 1508 CPU seconds inside the whole CI run of commit e97780e, over its
25 minutes, and the 4 ps run's 1286 s were taken with the machine fully loaded; the 4 ps
run has 63 points a period against 72.

The 3 ps run in the clean-clone spec run of commit ee4e103 (the bench stopped after it, see
the note above) started +9.63 ppm off and read 7.68 ps, 42.4 ppm and a static phase of
7.15 ps, with 1337 CPU seconds in the probe and the closed-loop run against 1180 s at 3.5 ps.
A development run at 3 ps with a relative tolerance of 2e-3 read an edge error of 7.05 ps and a
static phase of 6.38 ps, with 1303 s in the probe and the closed-loop run. The
bench takes 4 ps so that it keeps within its 25 CPU minutes inside a whole run.

The probe read the whole deck 857 ppm slow at the oscillator-alone lock point and moved
vctl by 1.89 mV. A development run just before that commit, with a second probe at the
new vctl, read +2.21 ppm there and moved vctl by 5 uV, and its loop run gave the same
figures to within 0.01 ps and 0.01 %. The loop run reads that start itself, so the bench
keeps one probe.

Static phase still misses its stretch row, and the run has not shed every tail. A
start within 2.2 ppm leaves about 0.1 ps of start tail, but the 100 ps step has a tail
of its own. The loop must give back on C1 the charge that the step put there, so the
response undershoots and creeps back over the same 530 ns. Over the last 16 cycles the
model from the same start reads -8.42 ps and the transistors -6.83 ps. The model from
that start (replay, as above) comes within 0.5 ps of its own lock offset of +2.25 ps
only after about 390 reference cycles (1.56 us), nearly eight times the run and about
three CPU hours. The run stays at 48 cycles, the shortest in steps of four that meets
the frequency row. In the model fb drifts 144 ppm over the last 16 cycles of a 44-cycle
run and 65 ppm over those of a 48-cycle run. The transistors stay within 0.2 ps of the
model up to the 24th edge and then rise above it, by 0.65 ps at the 32nd edge and 2.2 ps
at the 48th. Whether that is a larger static offset of the transistor PFD and pump or a
slow drift, a 200 ns run does not tell.

Each bench now prints the CPU of the whole bench as ``cpu_seconds`` (lock point, driver,
probe, starts, closed-loop run and the model's runs), and the probe and the closed-loop
run with their starts as ``run_cpu_seconds``, which is what ``cpu_seconds`` held before.
The loop bench took 1580 s, 1456 s of them in the probe and the loop run. For the probe
and the loop run the CI run of commit 6812d76 printed 52 CPU minutes, and the design
review (section Review of the corners, the model and the logic) gives about 20 for a
later clean-clone CI run, so the same work costs very different CPU with the machine's
load.

Cycles bench figures
--------------------

The cycles bench reads its start the same way, with one probe, and prints it as
``start_offset_ppm``. It now runs its closed loop at 3 ps at typical and slow and at
2 ps at fast only, its probe stops after fb's first edge as the loop bench's does, and
its closed-loop run ends 0.6 of a reference period after the eleventh reference edge
instead of 1.5. All three runs are ``signoff sim`` of the cycles bench on commit
6df15ff (schematic), with the machine loaded by about eight runs. Before is the CI run
of commit 6812d76.

=============================  ================  ===========  ===========  ===========
Figure                         Before (t, s, f)  typical      slow         fast
=============================  ================  ===========  ===========  ===========
Time step                      2 ps              3 ps         3 ps         2 ps
Probe against the target       not kept          -1185 ppm    -1503 ppm    -705 ppm
Start (``start_offset_ppm``)   not read          +15.95 ppm   +82.35 ppm   -4.42 ppm
Count error                    0, 0, 0           0            0            0
Correction ratio               0.75, 0.71, 0.79  0.778        0.715        0.823
Power (mW)                     2.73, 2.22, 3.50  2.730 mW     2.224 mW     3.496 mW
Bench CPU (``cpu_seconds``)    not printed       479 s        452 s        737 s
Probe and run, with starts     23 to 27 min      380 s        333 s        626 s
=============================  ================  ===========  ===========  ===========

The probe's one step along the band table's gain leaves up to 82 ppm here, because the
table's gain is a mean over the window and the step at slow is 1500 ppm. Over ten
cycles that is 0.3 ps a cycle, which neither the count nor the correction ratio
notices. A development run at typical with the 2 ps step everywhere, before the step
and the run's end were changed, read +7.55 ppm, count 0, a correction of 0.788 and
725 s for the whole bench. At fast the bench took 737 s against its 10 minutes, 626 s
of it in the probe and the closed-loop run at 2 ps, and 640 s inside the clean-clone spec
run of commit ee4e103. At 2.5 ps a development run at fast read a correction ratio of
0.8278 against that spec run's 0.8270 at 2 ps, the same counts and power, in 520 CPU
seconds, but the bench took 611 s inside the whole CI run of commit 1ed645e. A run at 3 ps
stopped again, and one at 2.75 ps ran through with a correction ratio of 0.8348, count 0
and 3.497 mW in 586 s on a machine loaded by a CI run's fault phase. The bench now runs
fast at 2.75 ps.

Typical and slow now run at 4 ps, and go again at 3 ps only where a 4 ps run stops with a
time step too small. Every figure is read over the same ten windows, each from half a
reference period before its reference edge to half a period after it, so the closed loop
ends 0.6 of a period after the tenth edge. In the whole CI run of commit e4562d1 the
correction ratio read 0.783 and 0.729 at typical and slow (0.769 and 0.740 at 3 ps in the
run of commit 1ed645e), with count 0 and the same power, and neither corner went again. At
fast a development run that tried 4 ps first stopped in the probe at 1.5 ns (time step too
small at the reference driver's refmid) and went on at 2.75 ps to the figures above, so
fast starts at 2.75 ps. The loop bench met the same stop at refmid at 4.5 ps, 28.6 ns into
its closed-loop run, and stays at 4 ps.

In that development run at fast the bench printed the stopped run's ngspice message on
stderr, and ``signoff sim`` took the message as the bench's failure and left all three rows
without a value, although the fallback had run through. The benches now print only
``step_fallback`` (0 or 1) on stdout and keep the stopped run's log in its folder.

CPU inside a whole run
----------------------

Every bench prints its CPU seconds (children's CPU from the kernel's accounting), and the
README gives them for the CI run of commit e4562d1 against each bench's budget a corner.

Short benches for the faults
  Each fault gets one core and reruns the row it names at every corner of that row, one run
  after another. The filter fault and both band-bit faults reran the whole blocks bench, and
  the logic fault the logic bench with its 18 transistor runs of the fit, so the fault phase
  of the CI run of commit c0dcac1 took 2023 s. They now name rows of two short benches with
  the same figures and limits. band_check searches for the band that holds ratio 14 as the
  logic does (at the filter's preset level, with the 128-cycle check), runs the four adjacent
  codes around it (one below and two above) at 0.22, 0.35 and 0.48 V with the divider as
  load, and fits the model at ratio 14 from its own pump, PFD and filter runs. It printed 74
  CPU seconds at typical (``signoff sim``, commit fe10dfc, with other work on the machine).
  logic_plan runs the logic's 26 cases around the model with the plan's values, with no
  transistor run and no reset test, in 46 s. The ring's kick fault still names vco_startup.

The band runs in parallel
  The blocks bench's band table runs most of that bench's time in its 16 band transients.
  Each band's transient starts afresh, so the band table runs as up to four ngspice
  processes, each single-threaded in a folder of its own, and gives the same figures (blocks
  bench at typical, ``signoff sim``, the same printed figures as the clean-clone spec run of
  commit ee4e103 in 198 s of wall time against about 400). In the CI run of commit e97780e
  they ran four at a time in the spec phase too, where the 8 cores were already full, and the
  band runs took 35 % more CPU there (qdiv_lock 263 to 316 s against 188 to 231 s). They now
  go in parallel only on cores that nothing else runs on, counted from the runnable tasks in
  /proc/loadavg when the runs start, so a full machine runs them one by one.

A bench's CPU moves with the load
  The same decks print very different CPU from one run to the next. The noise bench, which
  has not changed since the CI run of commit 1ed645e, printed 249 to 317 s there, 347 to
  398 s in the run of commit 9d4fae2 and 444 to 575 s in the run of commit e4562d1. A
  pure-Python reference (the per-cycle model over 6000 reference cycles) took 3.4 s of user
  time on an idle machine and 5.5 s with eight benches running, the same day. The budgets are
  judged on the CI run, so a bench near its budget needs that much room.

Cuts made for the budgets
  Three rounds of cuts are recorded. The first (commits 1ed645e and earlier) ran the band
  table on spare cores, the loop bench at 4 ps and the cycles bench's probe and closed loop
  shorter. The second (commits 9d4fae2 to d433a29) started qdiv_lock's lock runs at 3 ps and
  ran the cycles bench at 2.75 ps at fast. The third (commits 6e82d75 to e4562d1) ran the
  cycles bench at 4 ps at typical and slow, ended every probe on fb's first edge, cut the
  loop bench's tail, bound the per-cycle model's segment constants (about a quarter less
  Python time, the same results to the bit), cut qdiv_lock's lock runs by a quarter with only
  the written vectors saved (the divider part 30 to 36 % less CPU in development runs), and
  ran the settling run at 20 ps (15 to 19 % less). A 3 ps band table saved only 6 % and
  moved the frequencies by up to 0.19 %, so it was not kept (``fabricpll/bands.py``).

  The CI run of commit e4562d1 was green with all five faults caught, but on a day when the
  machine ran about 1.6 to 1.8 times slower under load than in the run of commit 1ed645e. It
  took 4741 s (spec 2801 s, faults 1878 s) against the 45 minutes aimed at, and every bench but noise printed more than its
  budget at one corner or more. ``signoff/pending`` kept the overruns until the run below.

The run of commit f9a1126
  With the faults on the short benches and the quadrature bench's later main runs started
  from the first seed's operating point, the whole CI run of commit f9a1126 on a clean clone,
  with nothing else on the machine, took 1966 s (spec 1535 s, faults 392 s) and every bench
  printed less than its budget a corner (the README's table). The machine was idle that day,
  and the same decks have printed up to 1.8 times more under load, which would still keep the
  run near the 60 minutes aimed at.

The quadrature bench
  The quadrature bench adds six runs (three corners, two wire loads) of 879 to 1072 CPU s
  each in side-by-side ``signoff sim`` runs of commit 0bf763b, against its 600 s. Its seeds
  run as up to four ngspice processes on spare cores only, as the band table does. Its main
  run is the whole path at 2.5 ps over two output cycles, and its probes and main runs take
  their operating point from the first seed's probe through ``.nodeset`` (doc/quadrature.rst,
  section CPU).
