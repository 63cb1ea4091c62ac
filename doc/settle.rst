Settling run at every corner
============================

The whole transistor loop costs about 36 CPU minutes for 200 ns at typical, so at the
three corners the specification's two-run form stands in for it. The settle bench makes
the first of the two runs. It closes the loop at ratio 16 (4.0 GHz oscillator, 2.0 GHz
outputs, 250 MHz reference) with the oscillator, the quadrature divider and the TSPC
behavioural and every other block on transistors from ``cells/``. The behavioural blocks
are fitted to the transistor oscillator at the same corner inside the same bench run,
since benches share no results. The run starts from preset codes and voltages with a
100 ps phase error and lasts just over 1 us. Static phase is read from a second, short
run that starts where the loop model fitted in the same bench run settles. Every figure on
this page comes from such runs (behavioural oscillator and dividers, the rest schematic),
made by the settle bench at the corner named.

One bench run makes these ngspice runs:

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
model          ``fabricpll.model.fit.measure_lock_band``: the pump's currents, the   5 short
               PFD and the filter on transistors, for the per-cycle model            runs
held run       the settling deck from the model's settled state, no phase step       0.12 us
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
  and a mean edge error of 1.07 ps at typical, slow and fast, and it ran in the CI runs of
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

Static phase
------------

The settling run can't give static phase. Its last 16 cycles still carry the tail of the
100 ps step along the loop's slow pole, and that tail cancels part of the offset. In the
typical run below, the settling run's mean edge error over those cycles is 0.911 ps (read
again from its waveform, since the bench no longer prints it). The model reads 0.657 ps over
the same cycles and 2.210 ps once it has settled, and the held run measures 2.271 ps.

So the bench runs the per-cycle model (``fabricpll.model.timedomain``), fitted to the
pump, PFD and filter in the same bench run, from the settling run's own start (the lock
value of vctl and its measured first edge error) for 4000 reference cycles (16 us). The
model counts as settled when its mean edge error over the last 16 cycles lies within
0.01 ps of the same mean 2000 cycles earlier. Its vctl and C1's node (``xlpf.zero``) at
the last reference edge are then run back through the filter over the 3 ns before the
deck's first reference edge, with only the pump's leak flowing, so the deck reaches its
first edge in the model's state. At typical the two nodes differ from the lock value by
less than a microvolt.

The held run is the lock start's deck with those two values in its ``.ic`` and with no
phase step. The integrator's phase is placed from the same probe so that the first fbb
edge comes the model's static phase after the first refb edge. It runs 30 reference cycles
(0.12 us), and the bench judges the last 16.

A run that starts off its settled state shows it as a drift. A straight line is fitted to
the window's 16 edge errors, and its rise across the window is printed as
``static_phase_drift_ps``. Static phase is measured only when that drift is 0.3 ps or less
either way, a tenth of the row. Otherwise, and also when the model does not settle or the bench runs
the midpoint start, the bench prints no ``static_phase_ps`` and prints a line that says
static phase is unmeasured and why.

The length was chosen from two development runs of the held run at typical, made with the
bench's own functions outside signoff on the same tree (model from that tree's fit, the
model's static phase 2.210 ps, band 5, 20 ps step):

=========================  ===============  ===============
Figure                     30 cycles        64 cycles
=========================  ===============  ===============
First edge error           2.121 ps         2.121 ps
Mean edge error, last 16   2.271 ps         2.339 ps
Drift across the window    0.097 ps         0.005 ps
CPU, held run              38 s             80 s
=========================  ===============  ===============

The error starts 0.09 ps short of the model's offset, which is the probe's placement, and
then rises by about 0.2 ps to the circuit's own offset over some 25 cycles. vctl and C1
stayed within 10 uV of their start in both runs. 30 cycles read 0.07 ps below the longer
run, well inside the row, for half the CPU.

The model's offset is close to the circuit's at typical and fast (2.210 against 2.271 ps,
1.694 against 1.703 ps) but not at slow, where the model settles at 2.456 ps and the circuit
at about 0.75 ps. The held run at slow therefore starts 1.6 ps high and falls to 0.74 to
0.76 ps over its last 8 cycles, pulling vctl down by 90 uV and C1's node by 8 uV on the way.
Its window still holds the end of that fall, so it reads 0.802 ps with a drift of
-0.206 ps, inside the 0.3 ps rule. The same run has the largest model error of the three
corners (3.98 %). A longer held run or a better model of the pump and PFD at slow would
take that residue out.

Figures
-------

All edge times are the vdd/2 crossings of the buffered reference (refb) and the buffered
feedback (fbb), the two PFD inputs. An edge error is fbb minus refb, positive when fb is
late. The last 16 reference cycles of a run are its window.

========================  =========================================================  ===================
Figure                    Meaning                                                    Row
========================  =========================================================  ===================
lock_error_ps             largest edge error magnitude in the settling run's window  at most 20
freq_error_ppm            oscillator frequency against 16 x 250 MHz, from the phase  at most 100
                          gained between the window's first and last reference
                          edge, magnitude
model_error_pct           largest difference between the model's and the settling    at most 20
                          run's edge errors, as a share of the step
static_phase_ps           magnitude of the mean edge error in the held run's         at most 3 (stretch)
                          window, printed only where the run holds its state
static_phase_signed_ps    the same mean with its sign                                none
static_phase_drift_ps     rise of the line fitted to the held run's window           0.3 in size for a
                                                                                     static phase
model_static_phase_ps     the model's settled mean edge error                        none
model_settled_vctl_v      the model's settled vctl                                   none
model_settled_c1_v        the model's settled C1 node                                none
held_start_error_ps       first edge error of the held run                           none
held_lock_error_ps        largest edge error magnitude in the held run's window      none
fb_freq_error_ppm         fb's frequency over the settling run's window              none
start_error_ps            first edge error of the settling run                       none
last_error_above_20ps_ns  time from the first edge to the last error beyond 20 ps    none
========================  =========================================================  ===================

Results
-------

The bench as it stands was run at the three corners with
``signoff sim signoff/fabricpll.toml settle --corner typical`` (and ``slow``, ``fast``) on
today's uncommitted tree. The settling and held runs have the oscillator and dividers
behavioural and the rest schematic. The model rows come from the per-cycle model fitted in
the same bench run. Two or three other ngspice runs shared the machine.

====================================  ==============  ==============  ==============  ===============
Figure                                typical         slow            fast            Limit
====================================  ==============  ==============  ==============  ===============
Band picked (bands searched)          5 (4 5 6 8)     6 (4 5 6 8)     5 (4 5 6 8)
Gain over the window (fit)            1.771 GHz/V     1.505 GHz/V     1.964 GHz/V
vctl at 4 GHz (deck's curve)          0.38035 V       0.34037 V       0.36763 V
Start error                           99.92 ps        99.92 ps        99.94 ps
Last edge error beyond 20 ps          76 ns           88 ns           64 ns
Largest edge error, last 16 cycles    0.994 ps        0.211 ps        1.157 ps        at most 20 ps
Oscillator frequency error            3.126 ppm       4.034 ppm       2.218 ppm       at most 100 ppm
Model error                           0.45 %          3.98 %          0.48 %          at most 20 %
Model, mean edge error, last 16       0.657 ps        0.103 ps        1.052 ps
Model, settled static phase           2.210 ps        2.456 ps        1.694 ps
Held run, first edge error            2.121 ps        2.337 ps        1.652 ps
Held run, largest edge error          2.307 ps        1.026 ps        1.711 ps
Held run, drift across the window     0.097 ps        -0.206 ps       -0.005 ps       0.3 ps in size
Static phase (held run, signed)       2.271 ps        0.802 ps        1.703 ps        at most 3 ps
CPU, whole bench (held run)           442 s (38)      416 s (37)      480 s (42)
====================================  ==============  ==============  ==============  ===============

Read again from the settling runs' waveforms, their mean edge errors over the last 16
cycles, which the bench printed as static phase until now, are 0.911, 0.114 and 1.097 ps.
They sit 1.4, 0.7 and 0.6 ps below the held runs, because the step's tail cancels part of
the offset.

Earlier runs
~~~~~~~~~~~~

All three corners were run with the lock start through ``signoff sim`` (the settle bench,
with the earlier beta-multiplier bias cell). The figures are from the settling run, with the
oscillator and dividers behavioural and the rest schematic. The whole CI run of commit
8dbf01a, with the 1/R bias cell, gave 0.601, 0.386 and 0.717 ps, 2.93, 3.21 and 2.92 ppm and
a mean edge error over the last 16 cycles of 0.527, 0.304 and 0.639 ps at typical, slow and
fast, in 910, 895 and 952 CPU seconds (README, Results). These mean edge errors were then
printed as static phase, but they were read on the step's tail.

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
Mean edge error, last 16 cycles     0.581 ps        0.396 ps        0.023 ps
CPU, whole bench (settling run)     1089 s (899)    806 s (642)     1142 s (958)
==================================  ==============  ==============  ==============  ===============

In those runs the error fell through 20 ps 76 ns after the first edge at every corner,
undershot to about -7 ps (-12.5 ps at slow, -8.7 ps at fast) near 170 ns and crept back to
zero along the loop's slow pole. ``doc/plots/settle-transient.png`` shows the settling run of
that typical run. It was drawn by ``fabricpll.settle.plot`` from its waveform, and
``make settle`` makes it again.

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
  2.19 ppm, a mean edge error of 1.101 ps and a model error of 0.49 %, against 1.169 ps,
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
  Mean edge error, last 16         0.928 ps         0.911 ps         1.101 ps         1.097 ps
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
  312558 iterations and 551 CPU seconds for the run, and read 0.982 ps, 3.075 ppm, a mean
  edge error of 0.916 ps and a model error of 0.43 %. At fast the probe stopped at 3.02 ns,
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
Mean edge error, last 16 cycles     185.9 ps      340.3 ps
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
corner's midpoint start was not run to its end. The held run has not yet run inside a whole
CI run, so its CPU there is not known, and the 12 ps fallback of the held run has not been
needed in any run. With the midpoint start the bench prints static phase as unmeasured.
