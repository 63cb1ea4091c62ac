Phase-domain model
==================

The model describes the loop in the phase domain with figures taken from the transistor
cells at one corner. It has four parts in ``fabricpll/model/``. ``fit.py`` turns the block
runs into a ``Fit``, ``linear.py`` builds the loop's transfer functions with the control
package, ``timedomain.py`` steps the loop one reference cycle at a time, and ``spur.py``
estimates the reference spur. The noise model (``noise.py``, ``isf.py``) builds on the
same ``Fit`` and is described with the jitter figures.

The fit
-------

The blocks bench measures every figure below on transistors at its corner and writes the
``Fit`` to ``fit.json`` in its run folder. A figure the bench does not measure comes from
the plan or from a calculation, and the fit lists it in ``Fit.notes``, which the bench
prints on stderr.

=====================  ==========================================================  ==============
Field                  Source                                                      Measured
=====================  ==========================================================  ==============
``bands``              band runs, f(vctl) of every band at 0.18, 0.22, 0.35,       yes
                       0.48 and 0.52 V, a monotone cubic through the points
``lock_vctl``          the band table's search pick for each ratio                 yes
``icp``, mismatch      pump sweeps, up and down at the same five points            yes
``leak``               pump sweep with both switches off (worst over vctl)         yes
``min_pulse``          PFD into the pump at zero phase error, shortest up and dn   yes
``pfd_charge``         net charge per comparison at zero phase error               yes
``r``, ``c1``, ``c2``  AC admittance of the lpf cell at vctl, fitted               yes
``tspc_delay``         TSPC runs, clk to fb                                        yes
``window``             window comparator run: hi on and lo on, and the mean        yes
                       hysteresis of both comparators (note below)
``preset_vctl``        the same run: the filter's output with preset high          yes
``divider_range``      20 % beyond each band's compliance frequencies              no
``slow_tau``,          band ramp run: the band DAC stepped from code 0 to 15 and   yes
``ramp_fall_tau``,     back with slow high, each cell's current against its gate,
``ramp_shape``         and the gate constants that reproduce the current after a
                       step up and a step down
``slow_step``          pair of operating points at band 15 with slow low and       yes
                       high: ring current lost per enabled cell, in band steps
=====================  ==========================================================  ==============

The window comparator run (Window comparator) measures the trips and the preset level at
both supply ends, 0.665 and 0.735 V, with a fixed-seed threshold mismatch on the comparator and
the filter. The fit takes them at the corner's supply, which is one of the ends at every corner
but typical. At typical each figure is the mean of the two ends, and the fit lists that in
``Fit.notes``. At typical (blocks bench, commit 354cac4) the fit has hi at 0.4430 V, lo at
0.2710 V, 22.7 mV of hysteresis and a preset level of 0.3483 V, where the plan had 0.46, 0.24 V,
21 mV and 0.35 V. Replayed on that run's fit with the plan's window and preset instead, the
cold start is 4.108 us against the run's 4.124 us (model only).

The divider range is the lower bound that the qdiv_lock bench shows at every corner. A
qdiv_lock run costs about 30 CPU minutes, which the blocks bench can't afford. The band
cells' runs cost about 15 CPU seconds, and their figures at every corner are in Oscillator
and fine tune, section Band cells with slow high. Without them ``build`` falls back on the
cell's RC by calculation, with the current following the gate and no slow step, and says so
in the notes.

The filter is fitted rather than read from the plan, so that a wrong value in the lpf cell
reaches the model rows. The AC run costs under a second.

The linear loop
---------------

The PFD and pump give Icp/2pi amperes per radian of fb phase, the filter is R in series
with C1 and C2 across both, and the oscillator integrates 2 pi Kvco. The loop gain is then
G(s) = Icp Kvco Z(s) / (N s) with Kvco in Hz/V. ``transfers`` returns:

==============  ==================================================  ================
Key             From, to                                            At low frequency
==============  ==================================================  ================
``open_loop``   loop gain G                                         large
``reference``   reference phase to oscillator phase, N G / (1+G)    N
``oscillator``  oscillator phase noise to output, 1 / (1+G)         0
``pump``        current at vctl (A) to oscillator phase             0
``resistor``    R's noise voltage to oscillator phase               0
``control``     voltage at vctl to oscillator phase                 0
==============  ==================================================  ================

For every ratio and every band that reaches ratio x 250 MHz inside the window (0.22 to
0.48 V), the blocks bench takes Kvco from that band's law and Icp from the pump sweep at
the lock vctl, and prints the closed-loop -3 dB bandwidth of ``reference`` against its DC
gain, its peaking and the phase margin. The rows take the lowest and highest bandwidth and
the largest peaking.

The per-cycle simulator
-----------------------

``Loop.cycle(controls)`` advances one reference period. Between events the pump's state is
fixed, so the filter's two voltages follow their exact solution, and the oscillator's phase
is integrated through the band law. The events are the reference edge, each fb edge, the
end of the PFD's reset pulse and, when ``dead_zone`` is set, each pump side's turn-on.

* The PFD sets up on the reference edge and dn on the fb edge. Once both are set, both
  currents flow for ``min_pulse`` before they clear, and an edge inside the pulse is lost.
  The PFD's own charge is added when they clear.
* The pump gives Icp(1 + m/2) up and Icp(1 - m/2) down, with m the mismatch, and the leak
  flows whenever the loop runs.
* The TSPC counts oscillator cycles and gives an fb edge ``tspc_delay`` after every
  ``ratio`` of them. Outside ``divider_range`` of the band, the quadrature divider runs at
  its own rate, taken as the middle of its range. Above the range fb then runs slow and
  the count falls, as the logic's search expects.
* ``fbsync`` restarts the count on this reference edge, so the next fb edge comes
  ``ratio`` oscillator cycles and ``tspc_delay`` later.
* ``preset`` holds the PFD in reset and slews C1 to ``preset_vctl`` at 400 uA, and vctl
  follows through R. ``pd`` stops the oscillator and the PFD. The loop powers up with
  vctl at 0 V and a random count drawn from the seed.
* The band code is the sum of the 15 cells' currents (``fabricpll/model/ramp.py``). With
  ``slow`` low a cell follows its code at once. With ``slow`` high its gate moves towards
  its target with ``slow_tau`` while it rises and ``ramp_fall_tau`` while it falls, and its
  current follows through ``ramp_shape``. A cell that turns back midway leaves from where
  its gate stands. From the edge where ``slow`` rises, every enabled cell also loses
  ``slow_step`` of a band step, which ramps in with ``slow_tau``. A fractional code
  interpolates between the two band laws around it.
* hi and lo compare vctl with ``window`` at the end of each cycle, each with its
  hysteresis.

A band law is evaluated for one float without numpy, and each Simpson step takes its first
rate from the end of the step before. Neither changes a result, and a reference cycle costs
about 0.3 ms of CPU, against 1.4 ms before.

``step_response`` starts the loop as the loop and settle benches start theirs: the band
and vctl preset, C1 at vctl, the PFD idle and the first fb edge a given time after the
first reference edge. The model's band law is scaled by the small factor that puts it
where the bench's own oscillator starts (``law_scale``, the benches print it in ppm). The
settle bench's vctl puts its oscillator on ratio x 250 MHz. The loop bench measures how
far its whole deck starts off that (``start_offset_ppm``, doc/integration.rst) and passes
it as ``start_offset_ppm``, so the model's law starts that far off too. A few hundred
ppm matter, because a type-2 loop started off by a fraction d keeps a phase
tail of about d/wc (about 0.05 ps a ppm here) that decays with wc/wn^2, some 530 ns. The
response is the fb edge nearest each reference edge.

Reference spur
--------------

In lock the pump's net charge per cycle is zero, so the lone current flows for the
static offset that pays back the leak, the mismatch during the reset pulse and the PFD's
charge. ``spur.py`` takes the fundamental of that current, passes it through the filter's
impedance at 250 MHz and gives each sideband at the outputs as 20 log10(beta/2), where
beta is the output's phase deviation (half the oscillator's). It covers ripple only; the
pump's switching transients are not in the fit.

Use
---

The integration kit ships these functions. A fit comes from a blocks bench run folder or
from the plan:

.. code-block:: python

   from fabricpll.model import fit_from_bench, nominal
   from fabricpll.model import linear, timedomain

   fit = fit_from_bench("build/signoff/run/spec/blocks/typical")
   print(linear.bandwidth_hz(fit, 16) / 1e6, linear.peaking_db(fit, 16))

   step = timedomain.step_response(fit, ratio=16, band=5, vctl=0.37, phase_step_s=100e-12,
                                   cycles=64)
   print(step["phase_error"][-1])

   loop = timedomain.Loop(nominal(), seed=1)
   for _ in range(64):
       loop.cycle(timedomain.Controls(band=5, ratio=16, preset=True))
   cycle = loop.cycle(timedomain.Controls(band=5, ratio=16, fbsync=True))
   print(cycle.fb_edges, cycle.vctl, cycle.hi, cycle.lo)

``measure(folder, corner)`` runs the bands, pump, PFD and filter runs itself through
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` and returns the same kind of ``Fit``. A
missing or garbled folder raises ``ModelError`` with the reason. ``Fit.with_band_scale``
and ``Fit.with_divider_range`` give the variants the logic's bench needs.

Results
-------

Blocks bench (``signoff sim signoff/fabricpll.toml blocks --corner CORNER``, schematic,
model fitted in the same run). The ratio and band of each worst figure are in brackets.

=========================================  =====================  =====================  =====================
Figure                                     typical                slow                   fast
=========================================  =====================  =====================  =====================
Lowest bandwidth (``bw_min_mhz``)          3.82 MHz (16, 4)       3.45 MHz (14, 4)       4.19 MHz (16, 4)
Highest bandwidth (``bw_max_mhz``)         4.62 MHz (14, 3)       3.83 MHz (14, 2)       4.90 MHz (14, 3)
Largest peaking (``peaking_db``)           0.67 dB (16, 4)        0.58 dB (14, 4)        0.84 dB (16, 4)
Smallest phase margin                      63.2 deg (14, 3)       60.5 deg (14, 2)       67.3 deg (14, 3)
Reference spur (``ref_spur_dbc``)          -119.6 dBc (14)        -119.4 dBc (16)        -120.1 dBc (14)
R, C1, C2 from the lpf cell                8.500 k, 80.00 p,      10.20 k, 96.00 p,      6.800 k, 64.00 p,
                                           2.700 p                3.240 p                2.160 p
Reset pulse, up and dn                     64.4, 64.8 ps          93.9, 94.7 ps          46.8, 47.0 ps
clk to fb in the TSPC                      21.0 ps                30.4 ps                15.2 ps
Bench CPU (``cpu_seconds``)                not printed            1126 s                 1136 s
=========================================  =====================  =====================  =====================

At typical band 4 holds 4.0 GHz only near the top of the window, where its gain is
lowest, so it gives the lowest bandwidth. The PFD's charge at zero phase error is
-0.045 fC at typical. The typical run printed no total CPU. Its band runs took 625 s and
the PFD run 44 s, and the slow and fast runs were made while the machine carried about eight runs,
so their CPU is high. The spur is far below the -35 dBc row because the measured
mismatch (under 0.1 %) and leakage (0.17 nA at worst) are small. In lock the model puts
fb about 2.2 ps late, almost all of it from the PFD's charge.

Model against the benches, from each bench's own start (``model_error_pct``):

==============  =======  ======  ==========  ===========  ============  ======
Bench           Corner   Band    vctl        Start error  Model error   CPU
==============  =======  ======  ==========  ===========  ============  ======
settle          typical  5       0.36371 V   99.93 ps     1.05 %        1019 s
settle          slow     6       0.32470 V   99.90 ps     3.17 %        1200 s
loop            typical  5       0.38192 V   100.01 ps    2.17 %        1580 s
==============  =======  ======  ==========  ===========  ============  ======

The loop row is ``signoff sim`` of the loop bench at typical on commit 6df15ff
(schematic), and the settle rows are earlier runs, not repeated here. The CPU is the whole
bench's. The model's own pump, PFD and filter runs took 49 and 48 s of the settle
bench's (typical, slow) and 32 s of the loop bench's, and the simulator itself well
under a second. Each bench scales its band law by a small factor (752 and 374 ppm in the
settle bench at typical and slow, 7411 ppm in the loop bench, which also carries the
whole deck's 857 ppm offset from the oscillator alone and the loop bench's own start of
+2.21 ppm). The settle bench was not run at fast.

The settling run's oscillator and dividers are behavioural, so it tests the model's
loop against the transistor PFD, pump and filter. The loop bench tests it against the
whole transistor loop. In the CI run of commit 6812d76 the loop bench read 11.02 %, and
the difference stayed between -7 and -10 ps from the 20th edge on. The cause was the
start. The whole deck started about 190 ppm fast (doc/integration.rst, section Failures
met) while the model started on frequency. Given the measured start, the model follows the
transistors within 0.2 ps up to the 24th edge. The model gives 1.76 GHz/V and 20.3 uA
at the lock point.

========  ===============  ===========  ====================
Edge      Whole loop (ps)  Model (ps)   Model, 190 ppm fast
========  ===============  ===========  ====================
0         100.01           100.00       100.00
8         71.66            71.48        66.07
16        33.24            33.22        24.61
24        7.65             7.50         -2.26
32        -4.25            -4.91        -14.60
40        -7.35            -8.93        -18.05
48        -6.89            -9.06        -17.48
========  ===============  ===========  ====================

The model columns are replays in Python of the bench's own model, with the pump, PFD and
filter measured again at typical and the lock band's law from the same run. Started
190 ppm fast, the model ends where the CI run of commit 6812d76 ended (17.47 ps of
static phase over its last 16 cycles against the model's 17.48 ps). From the 32nd edge
on the transistors sit above the model, by 2.2 ps at the 48th edge. A larger static
offset in the transistor PFD and pump would give that, and so would a slow drift, which
a 200 ns run can't tell apart. The model's own lock offset from this fit is +2.25 ps
(1000 cycles in the replay).

The slow tail from a frequency step is in the model as well. The settle bench's preset
midpoint start at typical (Settling run at every corner, the midpoint table) began 1.996 %
slow and ended with 194.9 ps of largest edge error and 185.9 ps of static phase over its
last 16 cycles. The model with this typical fit, started 1.996 % slow with the same
100 ps step and run 300 cycles, gives 196.9 and 187.9 ps. That bench run predates the
present bias cell, and this is a replay in Python, not a bench figure.

The fault ``tests/faults/lpf_low_zero_resistor.patch`` enters the filter's zero resistor
as 850 ohm. In the blocks bench at typical on a patched copy, the fit read 0.850 kohm, and
the model gave 10.34 dB of peaking, 1.24 to 1.37 MHz of bandwidth and an 18.3 degree phase
margin, so the peaking row (at most 2 dB) and the bandwidth_low row (at least 2.5 MHz)
both fail. R moves with rscale alike at every corner, and only that run has been made.
The fault now names the row peaking_lowest_ratio of the short band_check bench, which fits
the same model at ratio 14 on its own band. There a patched copy at typical read 0.85 kohm
and 10.92 dB against 0.80 dB unpatched (``signoff sim``, commit fe10dfc).
CI's blocks bench fits the model at slow_cold and fast_hot as well, where the crossing rows
read its bandwidth, peaking and cold start (README, section Results).

Cold start
~~~~~~~~~~

The blocks bench pickles its fit and runs the logic's three cold-start cases around it in
Icarus (Control logic, section Results), which takes about 5 CPU seconds
(``cold_start_cpu_s``). A case writes its figure on every way out. When the outputs are never
released, or lock is lost after the release, the figure is the length of the run, 12.008 us
for a start that never releases, so only the cold-start rows fail. With the oscillator's band
bits reversed (``tests/faults/vco_reversed_band_bits.patch`` on a copy of commit 2ff9fbc,
blocks bench at typical, schematic fit), ratios 16 and 18 never released and the bench
printed a cold start of 12.008 us with every other figure, among them a band overlap of
-217.74 %.

The loop closes 490 reference cycles (1.96 us) after reset: 64 of bias settle, four search
steps of 8 + 64, the check's 8 + 128 and two of align. Two clean 64-cycle windows then
release the outputs at 2.736 us at every corner. The check reads the band's offset over 128
cycles to within one count, about a sixth of a band step, and moves the code only when it is
more than 4 counts off (3 at ratio 18), so a lock point can lie up to about two thirds of a step from
the preset level, some 80 mV of vctl. The frequency tail after the loop closes decays with
the filter's zero, R C1: 442 ns at typical, 636 ns at slow and slow_cold and 283 ns at fast
and fast_hot. At the slow corners that tail sets the figure.

Around the blocks bench's own fit (model and RTL, CI run of commit 2999dec):

============  ===========  ===========  ===========  ========================
Corner        Ratio 14     Ratio 16     Ratio 18     Rows
============  ===========  ===========  ===========  ========================
typical       3.636 us     3.520 us     2.736 us     cold_start
slow          3.496 us     3.436 us     3.412 us     cold_start
fast          3.112 us     2.872 us     3.080 us     cold_start
slow_cold     4.696 us     4.528 us     4.456 us     cold_start_crossings
fast_hot      3.068 us     3.112 us     2.736 us     cold_start_crossings
============  ===========  ===========  ===========  ========================

A figure of 2.736 us means the loop was already inside 20 ps and 100 ppm at the release.
At slow_cold ratio 14's band 3 settles at 0.398 V, 52 mV above the preset level.

Where the process puts the target elsewhere in the step, the figure moves. In development
replays around the blocks bench's fits of commit d15570c with C1 set to 52 pF and the RTL of
commit aa6885d (model and RTL, script not kept), with every band law scaled so
that a ratio's target lies 0 to 1 band step above a band at the preset level in steps of
0.025, every placement that released came within 20 ps and 100 ppm by 4.88 us (slow_cold,
ratio 14, 0.7 of a step), 4.84 us at slow, 3.88 us at typical, 3.18 us at fast and 3.21 us at fast_hot. Three of the 615
placements never released, because the check kept a band whose lock point lies inside hi's
hysteresis and hi latched while the loop acquired (``signoff/pending``, acquire-latch).

slow rises as the loop closes, and the fit carries the band cells' slow step, so the cold
start includes the step's first microseconds.

Known-answer tests (``tests/test_model_*.py``) check the bandwidth, peaking and phase
margin of a second-order loop against their closed forms, a proportional loop's phase
step decaying by 1/(1 + a) a cycle, the static offset that mismatch and leakage leave,
a band law through known points, and a band cell's rise, fall, reversal and slow step
against their closed forms (``tests/test_model_ramp.py``). ``tests/test_band_ramp.py`` checks
the ramp fit on a cell whose current goes as its gate cubed, with unequal rise and fall in
both orders.

Failures
--------

.. list-table::
   :header-rows: 1

   * - What failed
     - Cause
     - Fix
   * - The first simulator ran a 100 ps step off to several nanoseconds within ten cycles
     - A segment of fixed pump state ran to the end of the cycle before its fb edge was
       placed, so up stayed on for the whole cycle
     - A segment now ends at its fb edge, and the PFD sees the edge there
   * - A proportional loop with a 0.5 ps filter constant decayed at half its known rate
     - The crossing was found on a quadratic through samples 0.25 ns apart, which
       can't follow vctl's step when the pump turns on
     - Steps start at the filter's own time constant and double up to 0.25 ns
   * - The simulator stopped making progress in a preset cycle with fb edges
     - A segment ended a rounding error short of a pending fb edge, so the edge was
       never reached
     - A segment ends exactly at its end time
   * - With C1 at the plan's 80 pF the cold start took 5.07 us at typical and 6.67 us at slow
       (CI run of commit b479ad5)
     - A target near half a step off a band leaves vctl near a window edge, and the
       frequency tail after the loop closes decays with R C1 (680 ns at typical)
     - C1 60 pF
   * - With C1 at 60 pF the cold start took 5.31 us at slow_cold, ratio 14 (blocks bench,
       signoff sim of commit d15570c), which no row read there
     - Band 3 settled 52 mV above the preset level and R C1 is 734 ns with both passives
       20 % high. The search and check waited 16 cycles after each code
     - C1 52 pF and 8-cycle waits (4.70 us), and the row cold_start_crossings. 32-cycle
       counts in the first two search steps were left out: in replays their count error
       let the search end 0.6 of a step too fast at fast, ratio 18, and lo latched
