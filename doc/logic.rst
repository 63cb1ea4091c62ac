Control logic
=============

The logic starts the PLL, finds its oscillator band, closes the loop, decides when it is
locked and releases the outputs. While the outputs run it watches for loss of lock and
follows slow drift by stepping the band. It is synthesisable SystemVerilog in ``rtl/``,
with ``pll_control`` as its top. Everything runs on the 250 MHz reference (4 ns) except a
Gray-coded counter of feedback cycles, which runs on fb and is timed at 1.6 ns.

================================  ===================================================
Module                            Function
================================  ===================================================
``pll_control``                   top: wiring, pins of the analog part, status word
``sequencer``                     states, band search, lock, loss of lock, drift
``registers``                     control word and its write strobe
``gray_counter``                  fb-domain counter, Gray output
``count_sampler``                 Gray count sampled into the reference domain
``synchronizer``                  two flops for hi and lo
``reset_synchronizer``            asynchronous assertion, release on the clock
================================  ===================================================

Ports
-----

=============  ====  =========================================================================
Port           Dir   Function
=============  ====  =========================================================================
ref_clock      in    reference, 250 MHz
reset_n        in    low resets everything, asynchronous; released through a synchronizer
fb             in    feedback clock from the TSPC
hi, lo         in    window comparator, asynchronous, synchronized inside
write          in    high for one reference cycle loads write_data into the control word
write_data     in    control word (table below), held while write is high
clear          in    high for one reference cycle clears the two sticky status bits
status         out   status word (table below)
b0..b3         out   band code
s0, s1         out   ratio select: 00 for 14, 01 for 16, 10 for 18
preset         out   high holds the PFD in reset and vctl at the preset midpoint
fbsync         out   high holds the TSPC in reset
rel            out   high releases the outputs
slow           out   high makes a band change ramp in the band cells
byp            out   high passes ref to the outputs
pd             out   high powers everything down
fast           out   high shorts the bias filter's resistor
=============  ====  =========================================================================

write, write_data and clear are synchronous to ref_clock. In reset pd, fast and preset are
high, every other output is low, the band code is 8 and the ratio 16. The analog part's pins
in ``cells/pll.sp`` carry the same names.

Sequence
--------

==================  ====================  ======================================================
State               Cycles                What the logic does
==================  ====================  ======================================================
bias settle         64                    pd low, fast and preset high
band search         4 x (8 + 64)          fast low; each step sets a code, waits 8 cycles and
                                          counts fb over 64
check               8 + 128               the chosen code counted again, moved by one if it is
                                          more than half a step off
align               2                     fbsync high, preset still high
acquire             64-cycle windows      preset and fbsync fall and slow rises on the same
                                          edge; lock after two clean windows
released            until loss of lock    rel high, drift tracking
failed              until reset or a      calibration failure; outputs never released
                    new calibration
==================  ====================  ======================================================

In lock the feedback runs at 250 MHz at every ratio, because the TSPC divides I (the
oscillator over two) by 7, 8 or 9. A 64-cycle window therefore counts 64 and a 128-cycle
window 128 whatever the ratio.

The search is a successive approximation from the top bit. A code is kept when its count
is at most 64, and it is read as too fast when the count is above 64 or below the count of
the last code that was kept. The second rule catches a divider that has dropped out on a
code above the target: it then runs near its own free-running frequency, so its count
falls although the code rose. For example, at ratio 16 with the stand-in's band laws the
search tries codes 8, 4, 6 and 5 and keeps 5.

The check step takes half a band step (0.25 GHz) in counts of 128 cycles, 64/N, rounded
down to 4, 4 and 3 at ratios 14, 16 and 18. A count further off than that moves the code
by one towards the target. At code 0 too fast, or at code 15 too slow, the calibration
fails instead.

The TSPC needs eight clk cycles in reset, and a reference cycle holds only seven of them at
ratio 14, so fbsync is held for two reference cycles. It falls together with preset, which
releases the TSPC and the PFD on the same reference edge.

A window is clean when it counts exactly 64, every one of its reference cycles saw exactly
one feedback edge, and hi and lo stayed low. One edge in every cycle is the phase check: the
count is sampled on the falling edge, so a cycle with none or two means that fb has moved
more than half a reference period from the rising edge, which is a slip. Two clean windows
in a row declare lock, which raises rel and sets the locked bit. If no lock comes within 2048
cycles of closing the loop, the search runs once more. A second miss sets the calibration
failure.

slow rises on the edge where the loop closes, not at the release, so the loop acquires in the
state it holds once released. During the search slow must be low, because every code then has
to reach the band cells at once. With slow high each band cell's gate sits behind its 100 Mohm
ramp resistor, and its gate leakage pulls it down by about 0.14 mV. That takes 441 ppm off the
oscillator at band 5 (typical, doc/vco.rst). The drop ramps in with the gate's 10 us, so most
of it still comes after the release, but the loop tracks it. In a replay of the model fitted by
the logic bench at typical (script not kept), the step moved fb by at most 1.1 ps and the output
frequency by 2.6 ppm, whether slow rose at the release or as the loop closed.

Loss of lock
------------

While released, any window that does not count 64, any reference cycle without exactly one
feedback edge, or hi held at code 15 (lo at code 0) for a hold-off (below) is a loss of lock.
It sets the sticky loss-of-lock bit, clears locked, drops rel and slow and restarts the search
with preset high. With the band held the search is skipped: the logic presets the filter
for 16 cycles and closes the loop again on the held band.

Drift tracking
--------------

hi and lo pass two flops into the reference domain. While released and with the band not
held, hi steps the band up by one and lo steps it down, at most once in a hold-off of 15000
cycles (60 us), counted from the release or the last step. The band saturates at 0 and 15. A
step against the direction of the last one within two hold-offs of it is not taken: the band
stays and the sticky drift-reversal bit is set. After two hold-offs the step is taken again.

While the changed cell ramps, the loop can't hold 20 ps. Its current moves a whole band step
(about 5 % of the frequency) within tens of microseconds, and the loop's phase error follows
the rate. So a step clears locked and sets the drift-step bit for one hold-off, and the
outputs keep running. locked then comes back on its own, as long as no loss of lock came
meanwhile. With the model fitted at typical a step up peaks at -62 ps and a step down at
475 ps, and the loop is back within 1 to 3 ps when locked returns (Results).

The hold-off is four time constants of the band cell's gate at its slowest corner (14.4 us
by values at slow and slow_cold, 14.5 us measured at slow_cold), nine at fast. A step up's
current is then within a tenth of its end at the slow corners and a hundredth at typical.
It lags the gate, because it only starts to move once the gate is about two thirds up. A shorter hold-off would let a second step start
while the first still ramps (at the earlier 2048 cycles, 56 % of the way at typical by
calculation), and would return locked while the loop is still off. With 11264 cycles the
model with the slow_cold ramp returned locked at -18.7 ps, so that corner sets the count.
It is one parameter of the sequencer (``HOLD_OFF``), and ``tests/test_logic.py`` holds it
to at least four of the cell's RC at every corner of the lock.

Registers
---------

A write strobe loads the whole control word. A write that changes the ratio, band_hold, or
the band while it is held starts a new calibration: it clears the calibration failure,
drops the outputs and restarts the search. A write during bias settle only takes effect
when the search starts. Bypass changes nothing else. The control word is:

==========  ==========  ======  ======================================================
Bits        Name        Reset   Meaning
==========  ==========  ======  ======================================================
1:0         ratio       01      s1 s0; 11 acts as 10
5:2         band        8       band used while band_hold is set
6           band_hold   0       hold the band, with no search and no drift step
7           bypass      0       drives byp
==========  ==========  ======  ======================================================

The status word is:

=========  ====================  =======================================================
Bits       Name                  Meaning
=========  ====================  =======================================================
0          locked                outputs released and no drift step settling
1          loss of lock          sticky, cleared by clear or reset
2          calibration failure   set until reset or a new calibration
3          drift reversal        sticky, cleared by clear or reset
7:4        band                  the code on b3..b0
8          drift step            outputs released while a drift step settles, for one
                                 hold-off after it; locked is low meanwhile
=========  ====================  =======================================================

Feedback count
--------------

The counter on fb is five bits wide and registers its Gray code, so a sample taken while it
changes is off by at most one. The reference domain samples it through two flops, both on
the reference's falling edge, converts to binary and takes the difference from the last
cycle. In lock the feedback edges sit on the reference's rising edge, and any jitter or
clock-tree skew would put them on both sides of a rising-edge sample, which reads as 0 and
2 edges in neighbouring cycles. The falling edge is 2 ns away from them. The difference
gives both the window counts and the one-edge-per-cycle slip check.

Verification
------------

The bench (``benches/logic.py``, bench ``logic``) runs two things. The reset test
(``benches/logic_reset.sv``, Icarus) holds reset with no clock, then runs the reference
with and without fb, resets in the middle of a run and counts every output bit that reads x
or z at any of about a thousand checks (``unknown_outputs``). The closed-loop cases
(``benches/logic_cases.py``, cocotb on Icarus) run the RTL against a loop model that
advances one reference cycle at a time. The outputs that the logic registers on a
reference edge are the controls of the model's next cycle, so each cycle is computed half
a nanosecond after the edge before it, and its fb edges, hi and lo are driven into the RTL
on time. The bench prints ``failures`` (failed cases not in ``benches/logic_misses.toml``),
``listed_misses``, ``cases``, ``unknown_outputs`` and the cold start at each ratio
(``cold_start_r14_us`` and so on). A case that does not report, a simulator that is
missing or stops, and an unknown output all end the bench with an error.

The loop model is the time-domain model of ``fabricpll.model`` (doc/model.rst). By default
the bench fits it at typical from its own transistor runs (the band table, the pump, the
PFD's minimum pulse, the filter and the band cells' pair and ramp runs, as the blocks bench
measures them), so a run takes about seven CPU minutes, most of them in the band table. It
prints the CPU of each part (``fit_bands_cpu_s`` and so on) and the band cells' figures the
fit took (``model_ramp_rise_tau_us``, ``model_ramp_fall_tau_us``,
``model_slow_step_per_cell``). The blocks bench runs the three cold-start cases around
the model it fits at its own corner, and prints the worst as ``cold_start_us`` (row
cold_start). ``--standin`` closes the loop around ``tests/logic/standin.py`` instead, for
quick runs of the logic alone: a tristate PFD, the pump into R, C1 and
C2 solved exactly between edges, band laws of 2.55 GHz + 0.25 GHz x band + 1.6 GHz/V x
(vctl - 0.22 V), a divider that runs at 0.45 times its range's low end when it drops out,
the band cell's 1 us ramp while slow is high, and a TSPC whose first edge comes five clk
cycles after fbsync falls. It has the plan's values, no noise and no mismatch. ``--plan``
runs the model package with the plan's values (its ``nominal`` fit), with no transistor run.

Every case checks the outputs each cycle: rel never high with preset high, with the
calibration failure set, or with neither locked nor the drift step; locked and the drift
step never together; slow high exactly while preset is low; and the status band equal to
b3..b0. From a drift case's first step on, every cycle that reports locked must also hold
the lock criterion, 20 ps and 100 ppm (``fabricpll.logic``'s ``PHASE_LIMIT`` and
``PPM_LIMIT``). A lock point is right when the band brackets the target at the preset
midpoint, vctl lies inside the comparator window and the oscillator is within 100 ppm.

The drift cases move the oscillator by a fixed share each cycle (the model's ``offset_ppm``)
until hi or lo trips, 6 ppm a cycle, slow enough for the loop to track inside the lock
criterion. Each checks that locked rests for exactly one hold-off after a step and comes
back, with the outputs released throughout:

==========================  ================================================================
Case                        Drift
==========================  ================================================================
released_drift_step         oscillator slowed until hi: one step up
drift_step_reversed         one step up, then the oscillator sped up until lo: the step down
                            is refused and flagged within two hold-offs
drift_step_down_then_up     the same in the other order
drift_steps_back_to_back    oscillator slowed by 12 ppm a cycle while vctl is below hi + 5 mV,
                            so hi is high when the first hold-off ends: the second step comes
                            then, and locked stays low through both
==========================  ================================================================

The hold-off from the release comes first in each, so the drift cases take most of the
cases' cycles.

Results
-------

All figures below come from the logic bench run as ``signoff sim signoff/fabricpll.toml logic
--corner typical`` at commit 3467af2: the RTL in Icarus closed around the model fitted at
typical from the bench's own transistor runs (model and RTL, fit from the schematic). The
bench took 430 CPU seconds (``logic_cpu_s``), 342 of them the fit's transistor runs (302 the
band table, 9 the band cells' pair and ramp). The reset test read no unknown output, and no
case is listed as a miss.

=================================  ===========  ==================================================
Case                               Result       Figures
=================================  ===========  ==================================================
cold_start_r14                     pass         released at 2.896 us, within 20 ps and 100 ppm
                                                at 3.904 us, band 3, vctl 0.332 V
cold_start_r16                     pass         4.132 us, band 5, vctl 0.398 V
cold_start_r18                     pass         3.600 us, band 8, vctl 0.367 V
band_boundary_45                   pass         target 0.45 of a step above band 5: band 5,
                                                vctl 0.397 V, cold start 4.124 us
band_boundary_55                   pass         0.55 of a step above band 5: band 5, vctl 0.407 V,
                                                cold start 4.212 us
band_boundary_75                   pass         0.75 of a step above band 5: band 6,
                                                vctl 0.324 V, cold start 3.964 us
band15_short_0p5, _1p2, _3         pass         calibration failure at 2.12 us on code 15,
                                                never released
band0_long_0p5, _1p2, _3           pass         calibration failure at 2.12 us on code 0,
                                                never released
divider_drops_out                  pass         band 6's divider out of range: codes 8, 4, 6, 5
                                                tried, lock on 5
pump_idle_during_search            pass         vctl moved 0.019 mV over the 466 cycles of search
released_drift_step                pass         step from band 5 to 6 at vctl 0.460 V: peak
                                                -62.3 ps and -100.0 ppm while locked rests
                                                (15001 cycles), then at most 0.92 ps and 2.1 ppm
drift_step_reversed                pass         lo 9506 cycles after the step up, the step down
                                                refused and flagged 15001 cycles after it, band
                                                kept; peak -100.2 ps and -172.7 ppm
drift_step_down_then_up            pass         step from band 5 to 4 at vctl 0.240 V: peak
                                                475.4 ps and -1402.1 ppm while locked rests, then
                                                at most 2.31 ps; hi 9584 cycles after it, the
                                                step up refused and flagged 15001 cycles after it
drift_steps_back_to_back           pass         bands 5, 6, 7, the second step 15001 cycles after
                                                the first, with the first cell at 98.9 % of its
                                                current; locked rests 30002 cycles, peak
                                                -62.8 ps and 131.1 ppm, then at most 0.93 ps
loss_of_lock_and_reacquisition     pass         12 cycles of divider drop-out: flag, search,
                                                released again 2.60 us later on band 5
feedback_jitter                    pass         1000 cycles of fb within +-40 ps of the
                                                reference edge (461 before, 539 after), lock held
reset_during_search                pass         all outputs at their reset values, then a cold
                                                start at ratio 18
bypass_while_released              pass         byp follows the register, lock and rel held
ratio_change                       pass         16 to 18 while released: released again 2.63 us
                                                later on band 8
rail_at_top_band                   pass         hi held at code 15: loss of lock 15003 cycles
                                                after hi, calibration failure 464 cycles later
band_held                          pass         band 5 held: 18 cycles of preset, no search, a
                                                loss of lock keeps band 5
no_feedback_clock                  pass         calibration failure on code 15, never released
=================================  ===========  ==================================================

The peaks of the drift cases are the loop's excursions while the band cell ramps, with the
outputs running and locked low. A step down moves the loop about eight times as far as a step
up, because the cell's current falls within the top of its gate's swing (doc/vco.rst, section
Band cells with slow high). The same cases replayed around this fit with the fast_hot corner's
ramp put in (typical band laws and loop, a development run) peaked at 1039 ps and -5029 ppm for
the step down and -101 ps for the step up, with no slip. The limit on the step down is the
oscillator's, and it stands in ``signoff/pending`` (drift-step).
With the hold-off at 8192 cycles the same step up came back to locked at -20.6 ps at typical,
and at 11264 cycles with the slow_cold ramp at -18.7 ps (development runs).

In the shortfall cases every band law is scaled so that band 15 tops out 0.5, 1.2 or 3 %
below 4.5 GHz at the pump's upper compliance (0.52 V), or band 0 bottoms out as far above
3.5 GHz at 0.18 V. The target then cannot be reached at all, and the check step finds code
15 or 0 more than half a step off. In the boundary cases the laws are scaled so that the
target lies 0.45, 0.55 or 0.75 of a step above band 5 at the preset midpoint. The case at
0.75 needs the check step, and the divider case needs the rule on a falling count: each
failed when its rule was taken out of a copy of the RTL (runs not kept).

The cold start runs from the first reference edge after reset to the later of the release
and the last entry of the loop into 20 ps and 100 ppm, and a case holds lock until the loop is
inside those limits (up to 2500 cycles after the release). A case writes its cold start on
every way out, so that a failed start shows in the cold_start row and voids no other row: a
start that is never released within 3000 cycles writes the length of its run (12.008 us), and
one that loses lock after the release runs on to the cap and writes its length as well. A target near half a step off a
band leaves a frequency tail after the release, which the second design review's R2-3
predicted. With C1 at 80 pF that tail took the cold start to 5.07 us at typical and 6.67 us at
slow (blocks bench, CI run of commit b479ad5). With C1 at 60 pF the boundary cases above take
4.0 to 4.2 us, and the blocks bench's cold start was 4.10, 4.67 and 3.39 us at typical, slow
and fast in the CI run of commit 6812d76, before slow rose with the loop (doc/model.rst,
section Cold start).

``make logic-lint`` reads the RTL with slang in yosys, synthesises it and fails on a latch
or on ``check``. It gives 841 generic cells, 137 of them flip-flops, and no latch. The
test ``tests/test_logic_lint.py`` runs it, fails on any warning that it does not list
with its reason, and checks that a planted latch fails the target. The planted fault
``tests/faults/logic_rising_edge_sample.patch`` samples the feedback count on the rising
edge. On a patched copy at commit 3467af2, around a typical fit from a development run with
the same band cell figures, seven cases failed (cold_start_r14, band_boundary_75, the four
drift cases and feedback_jitter), so ``failures`` would read 7. In CI the fault names the
row logic_plan, whose bench runs the same cases around the model with the plan's values and
no transistor run (``benches/logic.py --plan --no-reset``). A patched copy failed 5 of 26
cases there (the four drift cases and feedback_jitter) and the unpatched tree none (``signoff sim``, commit fe10dfc).

Not run yet: the cases around fits at other corners, and the flow through OpenROAD.

Failures met
------------

#. **fbsync held for one reference cycle.** The first RTL pulsed fbsync for one cycle on
   the edge where preset fell. The TSPC needs eight clk cycles in reset, and a reference
   cycle holds seven at ratio 14. fbsync is now high for two cycles while preset still
   holds the PFD, and both fall on the same edge.
#. **Released band step too fast for the loop.** With the band cell's 1 us ramp, a released
   step moves the oscillator by about 0.3 %, against the 0.1 % that the architecture gives
   for the ramp (Blocks, vco), and leaves 1.1 ns of phase error at fb. The design review
   found the same by calculation (second review, R2-2: about 0.27 % and 1.1 ns) and asks
   for a ramp of at least 5 us. The 1.1 ns leaves 0.9 ns before the falling-edge sample, so
   no count changed. The model now takes the cell's measured ramp (next two items).
#. **slow raised at the release.** The first RTL raised slow with rel. The band cells' ramp
   resistors then carried their gate leakage only once the outputs ran, so the loop was judged
   in one state and released in another. slow now rises as the loop closes. The leakage step
   itself is the cells' (441 ppm of the oscillator at band 5, typical), so it hardly changed,
   and the model carries it.
#. **Drift steps judged against ten times the lock criterion.** The released step case passed
   at 288 ppm and -118 ps against a bound of 1000 ppm while locked stayed set, and the hold-off
   of 2048 cycles (8.2 us) was shorter than the band cell's 10 us ramp, so a second step could
   start when the first was 56 % done. A step now clears locked and sets the drift-step bit for
   a hold-off of 15000 cycles, and the cases hold every cycle that reports locked to 20 ps and
   100 ppm. The cases for a step down then up and for two steps back to back were added then.
#. **Reset held from time zero.** The first reset test held reset_n low from time zero.
   Flip-flops with an asynchronous reset act on its falling edge in simulation, so they
   stayed unknown. The test now drives the pin from unknown to low, as a pin does at power-up.
#. **An instance named sequence.** ``sequence`` is a SystemVerilog keyword, and Icarus
   refused the top. The instance is now ``sequencing``.
