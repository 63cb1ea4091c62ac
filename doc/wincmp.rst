Window comparator
=================

The window comparator watches vctl for the logic's drift tracker. hi goes high when vctl
rises past its upper threshold and lo when vctl falls past its lower one, and the logic
steps the band when either stays high beyond the hold-off. Both outputs must be low for the
loop to count as locked. The cell is ``cells/wincmp.sp``, written by hand.

Design
------

Every threshold is a current into a resistor of the filter's kind. A 2-fin copy of nb (Nri)
sinks the bias unit from a 16-fin pmos diode (Nrd, 0.625 uA a fin), and pmos mirrors of that
diode feed 23 fins into 32 kohm for thi (0.46 V) and 12 fins into 30.3 kohm for tlo (0.24 V).
Both thresholds then follow the 1/R unit and not the supply. hi compares vctl with thi through
an nmos pair and lo compares it with tlo through a pmos pair, each with 48 fins in the pair
and 48 in its mirror load, and each is followed by two inverters.

The hysteresis is one fin of threshold current, steered by the comparator's own output. With
hi high the hi fin goes to vss, so thi drops by about 20 mV, and with lo high the lo fin joins
tlo, so tlo rises by about as much. Each fin is steered by a pmos and an nmos on the same gate,
so its drain never floats. rg carries 1 pF, because a switching fin kicks it through its gate
capacitance, and the pair outputs carry 20 fF against the first inverter's Miller kick.

======  ====  ======  ==============================================================
Port    Dir   Level   Function
======  ====  ======  ==============================================================
vdd     in    supply  0.7 V
vss     in    supply  ground
nb      in    bias    gate of the bias cell's 10 uA diode
vctl    in    analog  the loop filter's control voltage
hi      out   logic   high while vctl is above the upper threshold, with hysteresis
lo      out   logic   high while vctl is below the lower threshold, with hysteresis
======  ====  ======  ==============================================================

How the blocks bench measures it
--------------------------------

The blocks bench (``benches/blocks.py``, function ``fabricpll.wincmp.measure_window``) runs
the comparator with the bias cell at both supply ends, 0.665 and 0.735 V, with the corner's
process, temperature and passives. Every device of the comparator and of the loop filter (44
devices) carries a threshold offset drawn with sigma vt_sigma_1fin/sqrt(nfin) from seed 1,
which the bench prints as ``win_seed``. The bias cell is left without mismatch, because its
unit is shared by every block and an offset there moves the oscillator and the pump as well.
Each output drives a 1-fin inverter, as a logic input would.

=============  ========================================================================
Trip           How it is read
=============  ========================================================================
hi on          DC sweep of vctl upwards from 0.10 to 0.60 V in 0.5 mV steps, where hi
               crosses vdd/2
lo off         the same sweep, where lo crosses vdd/2
hi off         transient, vctl through 1 kohm from 0.60 V down at 0.2 mV/ns through
               the 40 mV below hi on, where hi crosses vdd/2
lo on          the same ramp through the 40 mV below lo off
preset level   DC run of the filter with preset high, its output vctl
=============  ========================================================================

The hysteresis of each comparator is its rising trip less its falling trip, and the bench
prints the highest hi on and the lowest lo on over both supply ends (``win_hi_max_v``,
``win_lo_min_v``), the smallest hysteresis (``win_hyst_min_mv``) and the largest move of any
trip from the low supply end to the high one (``win_supply_shift_mv``).

The falling trips need the transient. On the falling side the steering pmos conducts
backwards for a few millivolts, from the threshold node into the fin's drain, and the output
passes through mid-rail on that branch. A DC sweep follows it and then finds no solution where
it ends, so ngspice stops. The ramp is read against a slower one below (section Accuracy).

The fit takes the trips, the hysteresis (the mean of both comparators) and the preset level at
the corner's supply. At slow, fast and the crossings that is one of the supply ends. At
typical (0.70 V) each figure is the mean of the two ends, and the fit's notes say so.

Three rows of ``signoff/fabricpll.toml`` judge the run, at every corner of the configuration:

=====================  ===================  ======================  ==========================
Row                    Figure               Limit                   Reason
=====================  ===================  ======================  ==========================
window_hi_inside       win_hi_max_v         at most 0.48 V          hi must flag vctl before it
                                                                    leaves the control window
window_lo_inside       win_lo_min_v         at least 0.22 V         the same for lo at the
                                                                    window's bottom
window_hysteresis      win_hyst_min_mv      at least 0 mV           both comparators keep their
                                                                    hysteresis
=====================  ===================  ======================  ==========================

The plan puts hi at 0.46 V, inside the control window (0.22 to 0.48 V), so a row asking for
hi above the window's top would fail by design. Design review DR-9 names the failure these
rows catch: with thresholds from a ladder across vdd, hi left the window at 0.735 V.

Results
-------

Blocks bench, ``signoff sim signoff/fabricpll.toml blocks --corner CORNER`` at commit
354cac4, schematic, seed 1. Each cell gives the figure at 0.665 V / 0.735 V, with the
corner's process, temperature and passives.

=====================  =================  =================  =================
Figure                 typical            slow               fast
=====================  =================  =================  =================
hi on (V)              0.4357 / 0.4502    0.4427 / 0.4692    0.4192 / 0.4322
hi off (V)             0.4183 / 0.4314    0.4263 / 0.4503    0.4023 / 0.4146
lo off (V)             0.2942 / 0.3022    0.2892 / 0.3032    0.2947 / 0.3027
lo on (V)              0.2676 / 0.2745    0.2638 / 0.2762    0.2679 / 0.2752
hi hysteresis (mV)     17.5 / 18.9        16.4 / 19.0        17.0 / 17.6
lo hysteresis (mV)     26.7 / 27.8        25.5 / 27.1        26.8 / 27.5
Preset level (V)       0.3421 / 0.3544    0.3507 / 0.3717    0.3297 / 0.3411
Largest supply move    +14.5 mV (hi on)   +26.5 mV (hi on)   +13.0 mV (hi on)
=====================  =================  =================  =================

The three rows hold at all three corners. The highest hi on is 0.4692 V at slow and 0.735 V,
11 mV inside the window's top, and the lowest lo on is 0.2638 V at slow and 0.665 V. The
smallest hysteresis is 16.4 mV (hi, slow, 0.665 V). With this seed lo turns on 24 to 36 mV
above the plan's 0.24 V, and hi turns on from 41 mV below to 9 mV above its 0.46 V, so the
window is narrower than planned. Every trip and the preset level rise with the supply, hi on most (13
to 26 mV over the 70 mV of supply), where the plan asks for thresholds that do not move with
vdd. The bench printed no rerun (``win_reruns``) at these corners.

The crossings were run with the window measurement alone (``make wincmp CORNER=CORNER``,
schematic, seed 1): fast_hot at commit 354cac4 and slow_cold at commit 2ff9fbc, where the ramp
at 0.665 V ran through only on its second try with a 10 ps step (section Failures met).

=====================  =================  =================
Figure                 slow_cold          fast_hot
=====================  =================  =================
hi on (V)              0.4412 / 0.4538    0.4287 / 0.4482
hi off (V)             0.4223 / 0.4339    0.4136 / 0.4312
lo off (V)             0.3072 / 0.3142    0.2807 / 0.2897
lo on (V)              0.2778 / 0.2842    0.2566 / 0.2651
hi hysteresis (mV)     19.0 / 19.8        15.1 / 17.1
lo hysteresis (mV)     29.5 / 30.0        24.1 / 24.6
Preset level (V)       0.3456 / 0.3565    0.3407 / 0.3567
Largest supply move    +12.5 mV (hi on)   +19.5 mV (hi on)
CPU (s)                61                 27
=====================  =================  =================

The window measurement took 27 CPU seconds in each blocks run above (``window_cpu_s``): two DC
sweeps, two ramps of about 470 ns and two preset runs.

Mismatch
--------

One seed shows where one chip may land, not the spread. ``make wincmp CORNER=typical
WINCMP_FLAGS=--sensitivity`` (``fabricpll.wincmp.sensitivity``, run outside CI at commit
354cac4, schematic, no mismatch) steps each device's threshold by 5 mV alone and scales the
move of the rising trips and of the preset level to one sigma of that device. It took 70 CPU
seconds for both supply ends. The falling trips move with the rising ones except through the
hysteresis fins, and were not run.

============================  ===============  ===============
Figure (typical)              0.665 V          0.735 V
============================  ===============  ===============
hi on without mismatch (V)    0.4487           0.4637
lo off without mismatch (V)   0.2537           0.2602
Preset without mismatch (V)   0.3418           0.3541
hi on, sigma (mV)             60.8             67.0
lo off, sigma (mV)            44.5             46.2
Preset level, sigma (mV)      54.8             58.0
============================  ===============  ===============

At 0.665 V the pairs and their loads give 4.4 mV of hi's sigma (Nh1 to Nh4 about 2 mV each and
the first inverter 1.5 mV) and 4.5 mV of lo's, so the input offset meets the 5 mV of the plan.
The thresholds do not. Nri, the 2-fin copy of nb, gives 46.7 mV of hi's sigma and 32.9 mV of
lo's, the diode Nrd 30.0 and 18.8 mV, and the mirrors Nhs and Nls 24.0 and 22.1 mV. The preset
level has the same build, and its 2-fin Npi gives 38.6 mV and its 8-fin mirrors 26.6 and
28.2 mV. A threshold current from a mirror of a few fins in moderate inversion moves by about
2 % a millivolt of offset, and the resistor turns that into volts.

Without mismatch the thresholds still move with the supply: hi on by 15.0 mV, lo off by 6.5 mV
and the preset by 12.3 mV from 0.665 to 0.735 V, which is 2.6 to 3.6 % of each. The mirrors'
drains sit at vdd less the threshold, so their output conductance lets the supply in, but we
have not yet separated that from any move of the bias unit itself.

Accuracy
--------

The rising trips come from the DC solution, so they carry no lag. The falling trips come
from a ramp. At typical, seed 1, the same measurement with the ramp four times slower
(0.05 mV/ns, ``fabricpll.wincmp`` with ``RATE`` set, commit 354cac4) read hi off 1.4 and
1.6 mV higher and lo on 1.3 mV higher at 0.665 and 0.735 V. The bench's hysteresis is
therefore 1.3 to 1.6 mV (5 to 9 %) high and its lo on 1.3 mV low, which errs on the safe side
for window_lo_inside. The slower ramp costs four times the CPU (95 s against 27 s).

The earlier transient window run (0.2 mV/ns both ways, no mismatch, pump bench at typical with
the present bias cell) read hi on at 0.459 V. Midway between the sensitivity run's 0.4487 and
0.4637 V, hi on without mismatch at 0.70 V is about 0.456 V, so that ramp read the rising trips
about 3 mV late as well.

Failures met
------------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - What failed
     - Cause
     - Fix
   * - A DC sweep of vctl downwards stopped just past hi off and lo on (timestep too small in
       ngspice's fallback)
     - The falling side runs on a branch where the steering pmos conducts backwards, and the
       sweep finds no solution where that branch ends
     - The falling trips come from a transient ramp, the rising ones from the upward sweep
   * - The ramp stopped at the trips with a maximum step of 50 ps or more, and with 20 ps when
       vctl rose through the trips at 5 to 20 mV/ns
     - ngspice finds no solution at the output's jump with a large step or a fast ramp
     - A 20 ps maximum step, and the ramp starts at the top of the sweep from its operating
       point, so it crosses every trip slowly
   * - At slow_cold the ramp at 0.665 V stopped at lo on with the 20 ps step
     - The same, at a corner where 20 ps was not small enough
     - A ramp that stops runs again with 10 ps, then 5 ps, and the bench counts the reruns
       (``win_reruns``). It ran through with 10 ps
   * - An upward sweep stopped at lo off in one run of the sensitivity (Nli1p stepped by 5 mV)
     - A sweep point landed on the fold where the output jumps
     - The sweep runs again on a grid shifted by a third of a step, and the bench counts it
       among the reruns (``win_reruns``)

Open items
----------

The thresholds' spread under mismatch (about 45 to 67 mV sigma at typical) is far beyond the
window's margins, and the preset level's (about 55 to 58 mV) as well, so the plan's 5 mV holds
for the comparators' inputs only. The bench measures one seed, and the sensitivity has run at
typical only. The thresholds also move with the supply by 13 to 26 mV. A design with larger
reference devices, or trimmed thresholds, is not made.
