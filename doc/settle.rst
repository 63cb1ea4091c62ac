Settling run at every corner
============================

The whole transistor loop costs about 36 CPU minutes for 200 ns at typical, so at the
three corners the specification's two-run form stands in for it. The settle bench makes
the first of the two runs. It closes the loop at ratio 16 (4.0 GHz oscillator, 2.0 GHz
outputs, 250 MHz reference) with the oscillator, the quadrature divider and the TSPC
behavioural and every other block on transistors from ``cells/``. The behavioural blocks
are fitted to the transistor oscillator at the same corner inside the same bench run,
since benches share no results. The run starts from preset codes and voltages with a
100 ps phase error and lasts just over 1 us. Every figure on this page comes from such a
settling run (behavioural oscillator and dividers, the rest schematic), made by the settle
bench at the corner named.

One bench run makes five ngspice runs:

=============  ====================================================================  ==========
Run            What it holds                                                         Length
=============  ====================================================================  ==========
search         ``fabricpll.loop.search_band``: bias, vtoi, vco and the divider as    4 bands
               load on transistors, each band it tries at 0.22, 0.35 and 0.48 V
fit            the same blocks in the band picked, vctl stepped through 0.18, 0.22,  8 ns
               0.35, 0.48 and 0.52 V by a bench source
curve          DC sweep of vctl into bias, vtoi and the behavioural oscillator       0.18 to
                                                                                     0.52 V
probe          the settling deck with preset held high                               10.5 ns
settling run   the settling deck from its start                                      1.03 us
=============  ====================================================================  ==========

The fit
-------

vtoi sources its current into the oscillator's header (itune), a pmos diode that the base
current and the band cells also pull on. The fit run puts a 0 V source between vtoi's output
and itune, and at each vctl point it averages three figures over the whole op periods of a
1 ns window, 0.5 ns after the step: the frequency of op, the header voltage below vdd (u) and
the current vtoi sources into the header (i). Two quadratics are fitted, each about its mean:
i against u, which is the load the header presents to vtoi, and f against i. The bench prints
the points, the largest residual of each fit, f at both window ends and the gain between them.

At typical the search picks band 5, and the points are:

=======  ==========  =========  ==========
vctl     f (op)      u          i (vtoi)
=======  ==========  =========  ==========
0.18 V   3.6258 GHz  0.29778 V  231.48 uA
0.22 V   3.6926 GHz  0.29880 V  213.50 uA
0.35 V   3.9287 GHz  0.30233 V  149.71 uA
0.48 V   4.1568 GHz  0.30564 V  87.38 uA
0.52 V   4.2146 GHz  0.30647 V  71.62 uA
=======  ==========  =========  ==========

That is 1.786 GHz/V over the window. The current fit is within 0.03 uA and the frequency
fit within 0.18 MHz of every point. Note that the header moves by only 9 mV while vtoi's
current moves by 160 uA, so vtoi works into about 18 mS.

The fit run keeps the 2.5 ps step of the band runs. Its deck at 3 ps (one run at typical)
took 17 % fewer points, but its frequencies moved by up to 0.041 % and the gain over the
window by 0.11 %, and at 4 ps the frequencies moved by up to 0.095 %. Its windows can't be
shortened either. Read again from the typical fit run, a 0.75 ns window moves vtoi's
current by 0.3 %, because that current is still settling 0.5 ns after the step, and a
0.3 ns settle moves the frequencies by 0.46 %.

Behavioural oscillator and dividers
-----------------------------------

``benches/behavioural/settle_vco.sp`` holds both. ``settle_vco`` sinks the fitted current
i(u) from itune, so vtoi sees the header's real load and no source holds itune. Its frequency
is the fitted f(i) of that current. Each law is the quadratic inside the fitted range and a
straight line with the end slope beyond it, so neither can turn back if the loop takes vctl
past the points. The phase node integrates the frequency as the lead over a free-running
4 GHz clock, in cycles. Integrating the whole phase would let the node grow to some 5000 V
in a run, and a shunt on every node, as the decks carried until commit 349a8e7, would then
leak a few ppm of the integrator's current.

``settle_div`` divides that phase by 2 (the quadrature divider) and by 8 (the TSPC) and
makes fb high over the first half of each fb cycle. The edge goes through an RC and then
through a copy of the TSPC's output stage, a 1-fin and a 2-fin inverter, so fb has the
TSPC's source impedance and edges and carries its wire load into the fb input buffer.

The behavioural blocks leave out the divider's and the TSPC's delay from op to fb. That is
a fixed delay inside the loop, so it moves no figure.

Transistor blocks
-----------------

The deck wires the cells as ``cells/pll.sp`` does:

=========  ======  ==============================================================
Instance   Cell    Nets
=========  ======  ==============================================================
xrefbuf    qbuf    ref to refb
xfbbuf     qbuf    fb to fbb
xbias      bias    pd, fast low; nb, pb, nbf
xvtoi      vtoi    nbf, vctl to itune
xwin       wincmp  nb, vctl to hi, lo
xpfd       pfd     preset as rst, refb, fbb to up, upb, dn, dnb
xcp        cp      nb, up, upb, dn, dnb, s0 high, s1 low to vctl
xlpf       lpf     nb, vctl, preset
=========  ======  ==============================================================

The reference comes from the loop bench's driver, a pulse source with 20 ps edges into
two inverters on their own supply. refb also drives the release gate's two reference
inputs in the top level, so the deck loads it with a copy of their gates (a 1/1-fin and a
4/3-fin inverter). Every net that no cell drives carries one wire load. The blocks that are
not in the deck leave out some gate load on nb (the divider's tail) and on nbf (the
oscillator's base and ramp mirrors). Both nets are static in the run.

The start
---------

The bench starts from the lock value of vctl by default, as the loop bench does, and it
can start from the filter's preset midpoint instead (``--start midpoint``).

Both starts first take a probe run with preset high, so the filter's own preset buffer holds
vctl at its midpoint and the PFD is held in reset. The probe gives the oscillator's frequency
at the midpoint and the delays from the integrator's phase to fbb and from the reference
source to refb. The integrator's phase and the window comparator's outputs are set by
``.ic`` in every run.

Lock start
  The curve run gives the deck's own static tuning curve, and vctl is set where it crosses
  4 GHz. The settling run holds preset low from the start and sets vctl and C1's node to
  that value by ``.ic``, with the PFD's flip-flops cleared. The first reference edge is at
  3 ns, and the integrator starts with the phase that makes fb's first rising edge reach
  fbb 100 ps after the first refb edge, so no earlier fb edge reaches the PFD. The run
  lasts 256 reference cycles, 1.03 us, since the architecture's bench table asks the
  settling run for at least 1 us. A 192-cycle run (0.77 us) was tried after the
  clean-clone spec run of commit ee4e103 (``signoff run --only spec``), whose waveforms,
  read again over the 16 cycles ending at cycle 192, gave at most 1.25 ps of edge error
  and 1.07 ps of static phase at typical, slow and fast, and it ran in the CI runs of
  commits e97780e to 9d4fae2; it was undone because it fell short of that 1 us.

Preset-midpoint start
  The operating point is taken with preset high, as in the probe, and preset falls at
  4.5 ns. The oscillator then runs at the fitted frequency of the midpoint, which is off
  4 GHz by the band's own offset and by the midpoint's spread over the corners (2 to 4 %
  in the runs below). The integrator starts with the phase that puts the first
  fbb edge after preset falls 100 ps after the first refb edge, at 5.5 ns. The run lasts
  1.2 us after preset falls (``--cycles`` sets either length).

The fit's own tuning curve is not used for the lock value. Near 0.39 V the deck's curve
runs about 0.1 % faster than the fitted points, which at 1.8 GHz/V is 2.5 mV of vctl. The
likely cause is that the fitted laws are averages over the ring's cycle, while vtoi in the
deck works into a header that holds still. A first lock start, with vctl from the fitted points moved
through the probe's frequency, was 2.5 mV high. In its 21-cycle test run the edge error
went through zero at 52 ns and on to -41 ps, about 1700 ppm fast.

Figures
-------

All edge times are the vdd/2 crossings of the buffered reference (refb) and the buffered
feedback (fbb), the two PFD inputs. An edge error is fbb minus refb, positive when fb is
late. The last 16 reference cycles of the run are the window.

=========================  =========================================================  ===================
Figure                     Meaning                                                    Row
=========================  =========================================================  ===================
lock_error_ps              largest edge error magnitude in the window                 at most 20
freq_error_ppm             oscillator frequency against 16 x 250 MHz, from the        at most 100
                           phase gained between the window's first and last
                           reference edge, magnitude
static_phase_ps            magnitude of the mean edge error in the window             at most 3 (stretch)
fb_freq_error_ppm          fb's frequency over the same window, from its edges        none
start_error_ps             first edge error of the run                                none
last_error_above_20ps_ns   time from the first edge to the last error beyond 20 ps    none
=========================  =========================================================  ===================

The bench prints no model agreement figure, because the phase-domain model is not built.

Results
-------

All three corners were run with the lock start through ``signoff sim`` (the settle bench,
with the earlier beta-multiplier bias cell). The figures are from the settling run, with the
oscillator and dividers behavioural and the rest schematic. The whole CI run of commit
8dbf01a, with the 1/R bias cell, gave 0.601, 0.386 and 0.717 ps, 2.93, 3.21 and 2.92 ppm and
a static phase of 0.527, 0.304 and 0.639 ps at typical, slow and fast, in 910, 895 and
952 CPU seconds (README, Results).

==================================  ==============  ==============  ==============  ===============
Figure                              typical         slow            fast            Limit
==================================  ==============  ==============  ==============  ===============
Band picked (bands searched)        5 (4 5 6 8)     3 (2 3 4 8)     8 (8 9 10 12)
Gain over the window (fit)          1.786 GHz/V     1.560 GHz/V     1.935 GHz/V
vctl at 4 GHz (deck's curve)        0.3879 V        0.3387 V        0.3781 V
Start error                         99.89 ps        99.92 ps        99.88 ps
Last edge error beyond 20 ps        76 ns           76 ns           76 ns
Largest edge error, last 16 cycles  0.671 ps        0.496 ps        0.133 ps        at most 20 ps
Oscillator frequency error          2.94 ppm        2.75 ppm        3.90 ppm        at most 100 ppm
Static phase                        0.581 ps        0.396 ps        0.023 ps        at most 3 ps
CPU, whole bench (settling run)     1089 s (899)    806 s (642)     1142 s (958)
==================================  ==============  ==============  ==============  ===============

At every corner the error falls through 20 ps 76 ns after the first edge, undershoots to
about -7 ps (-12.5 ps at slow, -8.7 ps at fast) near 170 ns and creeps back to zero along
the loop's slow pole. ``doc/plots/settle-transient.png`` shows the typical run. It was drawn by
``fabricpll.settle.plot`` from the waveform of the typical run above, and ``make settle``
makes it again.

Most of the bench's CPU is the settling run. Its deck holds 236 FinFETs, and at its 20 ps
step it takes some 94 accepted points a nanosecond, with about 70 % of its Newton
iterations on the edges, where the truncation estimate sets the step (see the time step
below). In the development runs below, the search, fit, curve and model runs took about
2.5 minutes together, against the architecture's 10 CPU minutes a corner for the bench.

Failures met
------------

Time step on the kit's edges
  The first settling deck ran with a 20 ps maximum step and stopped with "Timestep too
  small" on the first fb edge, naming node refmid (the first free node of the deck, so the
  whole solution had failed). The step cut went all the way to 2.5e-23 s, so once the
  iteration had failed no step was small enough. With a pulse source in place of the
  behavioural edge the deck stopped in the same way at maximum steps of 5, 10 and 20 ps and
  ran through 12 ns at 4 ps. With the behavioural edge it also stopped at 6 and 8 ps, and
  neither gear, KLU nor 100 iterations a step changed that. The truncation estimate never
  shortened the step on an edge, because ngspice's default charge tolerance (1e-14 C) is
  a hundred times the charge on a wire load. With ``chgtol=1e-16`` and ``trtol=1`` the
  estimate shortens the step on every edge, and 20 ps between edges ran through 17 ns
  tests and the whole lock runs at typical and slow. Looser settings stopped in the same
  way in the tests (``chgtol=1e-15`` at 20 ps, and a 50 ps maximum step with
  ``chgtol=1e-17``). At fast, where the edges are faster, the lock run stopped at 17.1 ns
  on a falling reference edge and the midpoint run at 105.6 ns. With 10 ps both decks
  passed those points, so the bench went to 10 ps at every corner. At typical the 10 ps run
  agrees with the 20 ps run within 0.01 ps and 0.04 ppm. The 10 ps runs take about 140
  accepted points a nanosecond (94 at 20 ps), where a 4 ps step throughout would take 250.
  The settle bench at fast took 641 CPU seconds at 10 ps in a whole CI run (commit d7b33ce),
  over its 10 minutes, and the bench then went to 12 ps. At fast the 12 ps run read 1.170 ps,
  2.19 ppm, 1.101 ps of static phase and a model error of 0.49 %, against 1.169 ps,
  2.24 ppm, 1.098 ps and 0.48 % at 10 ps, in 587 CPU seconds (signoff sim, development run
  alongside that CI run).

  With the 1/R bias cell the bench takes 20 ps first, and only where the probe or the
  settling run stops with a time step too small do both run again at 12 ps, in the run
  folder's ``fallback``. The probe takes the settling run's step because its edges place
  the start, and from 12 to 20 ps they moved by up to 0.035 ps. Any other failure ends
  the bench, and so does a stop at 12 ps. The bench prints the step used
  (``time_step_ps``), ``step_fallback`` (1 where the 20 ps run stopped) and the CPU of the
  stopped runs (``stopped_run_cpu_seconds``), which the run's and the bench's CPU include.
  A stop is also told in one line on stderr, with its time but without ngspice's own
  words, because signoff takes "Timestep too small" in a bench's output for a failed run.

  Both corners ran through at 20 ps in development runs (``signoff sim``), each beside a
  run of the 12 ps bench at the same corner. The machine was loaded, so the CPU is about
  1.8 times a lone run's:

  ===============================  ===============  ===============  ===============  ===============
  Figure                           typical, 12 ps   typical, 20 ps   fast, 12 ps      fast, 20 ps
  ===============================  ===============  ===============  ===============  ===============
  Largest edge error, last 16      1.047 ps         0.994 ps         1.170 ps         1.157 ps
  Oscillator frequency error       3.108 ppm        3.126 ppm        2.191 ppm        2.218 ppm
  Static phase                     0.928 ps         0.911 ps         1.101 ps         1.097 ps
  Model error                      0.47 %           0.45 %           0.49 %           0.48 %
  Accepted (rejected) points       128042 (20032)   97153 (20460)    135447 (21809)   104192 (22330)
  Newton iterations                404767           342079           436110           373206
  CPU, probe and settling run      791 s            666 s            884 s            755 s
  CPU, whole bench                 1014 s           821 s            1085 s           920 s
  ===============================  ===============  ===============  ===============  ===============

  The edge errors of the two steps agree within 0.11 ps over the whole run at typical and
  within 0.06 ps at fast. fb's frequency error, which has no row, read 2.913 against
  3.343 ppm at typical and 2.320 against 2.297 ppm at fast, which over the 64 ns window is
  0.03 ps of edge time. The points fall by a quarter but the CPU by only 15 to 16 %, because
  the points saved are the quiet ones between edges at about two iterations each, while
  some 70 % of the iterations fall on the edges.

  A 30 ps first step was tried in the same way. At typical it ran through in 82091 points,
  312558 iterations and 551 CPU seconds for the run, and read 0.982 ps, 3.075 ppm, 0.916 ps
  of static phase and a model error of 0.43 %. At fast the probe stopped at 3.02 ns,
  naming refmid, and the whole run went again at 12 ps. That run read the 12 ps figures
  and points above exactly, with 6 CPU seconds in the stopped probe. The fast corner
  would gain nothing from 30 ps, and a stop late in a run would cost more than the step
  saves, so the bench stays at 20 ps.

The start from the preset midpoint does not settle in 1.2 us
  With vctl held at the filter's midpoint until preset falls, the oscillator starts up to
  half a band step off 4 GHz. The proportional path takes that up within about 150 ns, but
  it leaves the phase error that holds vctl above C1's node, and C1 then charges with the
  loop's slow pole (about 0.6 us at typical, 0.9 us at slow). The runs below ended with the
  error still falling along that tail. Extrapolated along it, the error would fall within
  20 ps after about 2.6 us at typical and 3.8 us at slow, which the bench did not run. This
  is the slow tail of the response to a frequency step, which a phase step hardly excites,
  and it bears on the cold-start row as well. The bench now starts from the lock value of
  vctl by default, as the loop bench does, and keeps the midpoint start as an option.

The midpoint start was run at typical and slow with the first version of the bench,
whose only start it was, with a 20 ps maximum step (``signoff sim``, 300 cycles):

==================================  ============  ============
Figure                              typical       slow
==================================  ============  ============
Band picked                         5             3
vctl at the preset midpoint         0.3446 V      0.3945 V
Oscillator there, against 4 GHz     -1.996 %      +2.268 %
Start error                         99.93 ps      100.01 ps
Largest edge error, last 16 cycles  194.9 ps      351.5 ps
Oscillator frequency error          295.5 ppm     370.5 ppm
Static phase                        185.9 ps      340.3 ps
Decay time of the tail at the end   0.64 us       0.92 us
CPU, whole bench                    1206 s        1062 s
==================================  ============  ============

``doc/plots/settle-midpoint.png`` shows the typical run, drawn by ``fabricpll.settle.plot``
from its waveform. At fast the filter's midpoint is 0.2937 V, where the oscillator runs
4.2 % slow, and the midpoint run stopped with "Timestep too small" at 105.6 ns with the
20 ps step. It was not rerun to its end. Note that the midpoint moved from 0.294 V at fast
to 0.395 V at slow in these runs, because it is the bias current into a resistor and the
bias cell was then still the beta multiplier. These midpoint runs were made before the 1/R
bias cell and have not been repeated with it.

Not run
-------

The settle bench runs ratio 16 only and was not run at the two crossing corners. The fast
corner's midpoint start was not run to its end, and the bench prints no model agreement
figure, since the phase-domain model is not built.
