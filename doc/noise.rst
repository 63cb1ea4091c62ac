Random jitter estimate
======================

The jitter rows (``noise.jitter_rms_ps``) hold an estimate of the random jitter at the
outputs in lock, integrated from 10 kHz to 125 MHz, at the worst of the three ratios. ngspice
devices are silent in a transient, so no run of the PLL shows random jitter. The noise bench
measures instead how sensitive the oscillator is to a small disturbance, takes each device's
noise density from ``.noise`` at the circuit's bias points, and shapes every source by the
linear model's transfer through the loop. Every figure in this note is therefore an estimate
from simulated sensitivities and device noise on the schematic (transistors, ASAP7 compact
model, wire loads), not a measured jitter.

The bench is ``benches/noise.py``, and the code is ``fabricpll/model/isf.py`` (the
oscillator's sources) and ``fabricpll/model/noise.py`` (the lock point, the other sources,
the shaping and the integration). Signoff runs it at the five corners of the jitter rows, and
one corner runs with ``signoff sim signoff/fabricpll.toml noise --corner CORNER``.

The bench
---------

The bench shares no result with another bench. It makes every run below itself, at its
corner, in this order. The kick and step sources of the ring run and the current sources of
the header run are measurement stimuli only, and no source stands in for a block.

=============  =========================================================  ============================
Run            What it holds                                              What it gives
=============  =========================================================  ============================
preset         bias and lpf, preset high, operating point                 the level at which preset
                                                                          holds vctl in the search
search         bias, vtoi and vco with qdiv as load, slow low, vctl at    each code's frequency at the
               the preset level, 0.8 ns a code                            preset level
probe          the same, the band picked, vctl near its lock point        a second point of the band
pump           ``pump.measure_currents`` (bias and cp, DC sweeps)         Icp over the window
pulse          pfd into cp, ref and fb in step, two comparisons           the PFD's reset pulse
filter         ``fit.measure_filter`` (lpf admittance)                    R, C1 and C2
edges          two qbuf stages, output at mid-rail, ``.noise``            the logic blocks' edge noise
ring           bias, vtoi and vco with qdiv as load, slow high, the band  sensitivity to charge, df/dI
               and vctl of the ratio, kicks and steps                     at itune and nbr, Kvco
stage          48 stage fixtures at points of the cycle, one ``.noise``   ring device densities
header         bias, vtoi and vco at the lock point, slow high,           bias, vtoi and header
               ``.noise`` into itune and into nbr                         current noise
pump noise     bias and cp, up and dn on, out at the lock vctl            pump current noise
=============  =========================================================  ============================

The last four runs are made for each ratio. Slow is low in the preset, search and probe
runs, as it is while the logic searches, and high in the ring and header runs, as it is once
the outputs are released. With slow high each enabled band cell's gate sits behind its
100 Mohm ramp resistor and 0.1 pF.

Lock point
~~~~~~~~~~

The search follows the sequencer (Logic, section Sequence). It tries codes from the top bit
down at the preset level and keeps a code whose count over 64 reference cycles is at most 64
and not below the count of the last code kept. The check then counts the kept code over 128
cycles and moves it by one when it is more than half a step off (4, 4 and 3 counts at ratios
14, 16 and 18). A count is taken as its mean, 64 f/(N x 250 MHz), so a code within 1/64 above
its target, which the logic keeps or drops by the phase of fb, is always dropped here. The
three ratios share the runs of the codes they have in common, so one corner makes four or
five search runs of one to three codes each.

The probe run then measures the band picked at a second vctl, placed near the lock point with
the plan's gain of 1.6 GHz/V, and vctl is read on the line through the two points. The ring
run, with slow high, reports its own frequency there (``lock_offset_rNN_ppm``).

The oscillator decks of the bench (preset, search, probe, ring and header) take no shunt,
because every stack node of the cells has a DC path. The search must not take one even where
it would help an operating point: with the band table's former 10 Gohm in the search, nbf sat
0.73 mV low through its 10 Mohm filter resistor, and the ring run in lock at the vctl that
search gave ran 0.7 to 0.8 % fast at typical (development runs of this bench).

Sources
-------

=============  ======================================  ===========================================  ====================
Source         Devices                                 Measurement                                  Transfer
=============  ======================================  ===========================================  ====================
ring           the eight ring nodes' stages            kicks for the sensitivity, ``.noise`` of     oscillator
                                                       one stage at 24 points of the cycle
header         header diode, base device, band DAC     ``.noise`` into itune and nbr, times the     oscillator
               with its cells' ramp resistors,         ring's df/dI
               nbr mirror
vtoi           vtoi                                    as the header                                oscillator
bias           bias cell, nbf low-pass and its         as the header                                oscillator
               resistor
pump           cp and the bias unit feeding it         ``.noise`` of the output with up and dn      pump
                                                       both on, times the PFD's duty
resistor       the filter's R                          4kTR with R from the filter run              resistor
qdiv           quadrature divider                      edge estimate, 2 stages                      none (at outputs)
buffers        release gate, qbuf                      edge estimate, 4 stages                      none (at outputs)
tspc           tap buffer, TSPC                        edge estimate, 5 stages                      reference
pfd            reference buffer, PFD                   edge estimate, 5 stages                      reference
=============  ======================================  ===========================================  ====================

The reference itself is taken as noiseless. The divider's tail current, which comes from the
unfiltered nb, is not counted, because an injection-locked divider follows its injection
inside the lock range. The bench prints each source's share at each ratio
(``share_ring_r14_ps`` and so on), and within the header and bias sources the shares of
groups of devices: the 15 ramp resistors (``ramp_resistors``), the cells' pass and bypass
switches (``cell_switches``), the cells' sinks (``cell_sinks``), the DAC's copy of nbf
(``dac_copy``), the nbr mirror (``nbr_mirror``), the nbf filter resistor
(``nbf_filter``), the header diode (``header_diode``, Nhd) and the base device
(``base_device``, Nbase).

Ring
~~~~

One transient of the ring run carries 32 current pulses of 0.5 fC each (a 5 ps trapezoid)
into ra1, 1.482 periods of the ratio's target frequency apart, so that the kicks walk through
the cycle. Every mid-rail crossing of the eight ring nodes and of op, rising and falling, is
an edge. Each kind of edge keeps its own place in the cycle, so one least-squares fit gives
one period, one offset for each kind and one offset for each stretch between kicks, from the
edges one period after a kick to 0.2 of a period before the next. The jump in offset across a
kick is its phase shift, and dividing it by the charge gives the sensitivity h(x) =
Gamma(x)/q_max in rad/C directly. The period is first taken from the quiet stretch before the
first kick (0.3 to 1.0 ns), so the edges are counted right even with the ring some percent
off its plan. The kick's phase is read on the fitted timeline of ra1's rising crossing in the
stretch before it.

The 32 phases are read through a periodic cubic spline. The sensitivity has two narrow peaks,
near ra1's edges, and a development run of 96 kicks at typical (ratio 18, band 8, 32
distinct phases three times over) put straight lines through 24 of its kicks 1 to 8 % low in
h_rms, where the spline came within 3 %. Kicks that fall within 0.01 of a cycle of each other
are averaged first, because a spline through two nearly equal phases swings far off between
them. In the slow run of commit 2898b31, before that rule, four such pairs at ratio 14 read
h_rms 0.111 rad/fC, against 0.058 rad/fC with them averaged.
When the ring runs off its plan, the kicks can bunch. A run whose 32 kicks give fewer than 24
distinct phases or leave a gap of more than 0.07 of a cycle is made once more, planned at the
frequency it measured (``ring_runs_rNN`` is 2). The same 96-kick run repeated each phase
within 1 to 2 % of the peak value, so the kick response is read with little numerical noise.

For the device noise, the ports of ra1's stage (in, opp, itune, nbr and out) are sampled at 24
points of one quiet cycle. Each point becomes a fixture of the stage with its ports held at
those voltages and out held through 1 ohm, so that ``.noise`` gives each device's short-circuit
noise current into the node, split into white and flicker parts. This is done for the kicked
stage and for a plain stage driven with the same voltages, which stands for the other seven
nodes. Noiseless controlled sources add the 48 fixtures' outputs into one node, so one
``.noise`` run gives every device's density at its own output.

The phase noise of the free-running ring is then

.. math::

   S_\phi(f) = \frac{1}{(2\pi f)^2} \sum_{\rm nodes} \sum_d
   \left[ \overline{h^2 W_d} + \left( \overline{h \sqrt{F_d(f)}} \right)^2 \right],
   \qquad L(f) = S_\phi(f)/2,

where the bars are means over the cycle, W_d is device d's white density and F_d(f) its flicker
density. This is the theory of "A General Theory of Phase Noise in Electrical Oscillators"
(Hajimiri and Lee) with the cyclostationary noise folded into the sensitivity: the white term
is its Gamma_rms^2 i_n^2 / (q_max^2 8 pi^2 f^2) and the flicker term its Gamma_dc^2 form, each
device taken on its own because their noises are independent.

Header, vtoi and bias
~~~~~~~~~~~~~~~~~~~~~

The ring transient ends with three steps: 10 uA into itune, 8 uA into nbr and 20 mV on vctl.
The ring follows a current step within 0.2 ns but a vctl step, through vtoi, only after
0.5 ns, so the windows start 0.3, 0.3 and 0.7 ns after their steps and last 0.4 ns, and the
stretch after the last kick is the window before them. The frequency in each window comes
from the same fit of every edge, and the differences give df/dI at itune, df/dI at nbr and
Kvco, with slow high as in lock. The header run holds bias, vtoi and vco at the lock point
(the ring at its metastable operating point, which the header sees only through gates) and
runs ``.noise`` with a current source into itune, then into nbr, as the input. Each device's
output density divided by the gain squared is its noise current into that node. The nbr
mirror's two devices are read from the nbr run and every other device from the itune run. The
frequency noise is (df/dI)^2 times the current density, and the phase noise is that over f^2.
The ramp resistors' noise and the bias's noise reach itune through the cells' gates and the
nbf low-pass, so their filtering is in the figure without any assumption.

Pump, resistor and logic edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pump noise run holds up and dn on, the ratio's segments selected and out at the lock vctl
through 1 ohm, with the bias cell feeding nb. In lock both currents flow only for the PFD's
reset pulse, which the pulse run measures at the second of two comparisons with ref and fb in
step (mean of up and dn). The white density is scaled by the duty (pulse over reference
period) and the flicker density by its square. The filter resistor gives 4kTR at the corner's
temperature with the R of the filter run.

The logic blocks are a simple and stated estimate. One output buffer with its output held at
mid-rail gives the on device's white noise S and current I, and the edge's charge noise over
the time to mid-rail, tau = cload vdd / 2I, gives sigma_t^2 = S tau / (2 I^2) for one stage
(``edge_sigma_fs``). Each block counts the stages in the table above. The divider and buffers
add white phase noise at the outputs, and the TSPC and PFD add white timing noise at the
250 MHz reference, which the loop passes as reference noise.

Loop and integration
~~~~~~~~~~~~~~~~~~~~

The transfers are the linear model's (``linear.transfers``, Phase-domain model, section The
linear loop), from a fit that the bench builds for each ratio out of its own runs: the lock
band's law is the line through the lock point with the Kvco of the ring run's vctl step, Icp
is the pump sweep's mean of up and down at the lock vctl, and R, C1 and C2 are the filter
run's. ``noise_by_source`` takes every source's density with the key of its transfer to the
oscillator's phase, and divides the result by 4 for the outputs at half the oscillator's
frequency. ``jitter_rms`` integrates the output phase noise from 10 kHz to 125 MHz, exactly
for power laws between the points, and divides by 2 pi times the output frequency. The row
takes the ratio with the largest total (``jitter_ratio``).

Results
-------

Every figure in this section comes from one run of the noise bench at each corner
(``signoff sim signoff/fabricpll.toml noise --corner CORNER``, schematic, commit 217e674,
run one or two at a time on the shared machine). All of them are estimates from simulated
sensitivities and device noise. The rows take the worst ratio, marked with a star:

=========  =======================  =====  =====================
Corner     Row                      Ratio  ``jitter_rms_ps``
=========  =======================  =====  =====================
typical    jitter                   14     7.06
slow       jitter                   14     8.41
fast       jitter                   18     6.15
slow_cold  jitter_crossings         14     8.19
fast_hot   jitter_crossings         14     6.62
=========  =======================  =====  =====================

Every figure misses the 4 ps limit, so both rows stand in ``signoff/pending``.

Inside a whole spec phase (``signoff run signoff/fabricpll.toml --only spec`` on a clean clone
of commit ee4e103, with every bench sharing the 8 cores) the bench printed 7.12, 8.42 and
6.21 ps at typical, slow and fast and 8.15 and 6.61 ps at slow_cold and fast_hot, ratio 14 the
worst at every corner (at fast 6.21 ps against 6.08 ps at ratio 18, where the runs above gave
6.13 and 6.15 ps), in 224 to 284 CPU seconds a corner. The ring stages gave 4.96, 6.06, 4.03,
6.05 and 4.57 ps and the band cells' ramp resistors 2.94, 2.79, 3.25, 2.91 and 2.08 ps at ratio
14. The signoff/pending rows quote that run.

Jitter by source in ps rms at the outputs, 10 kHz to 125 MHz, in lock (estimate from
simulated sensitivities and device noise, linear model's loop). Logic is the root sum of the
qdiv, buffers, tspc and pfd shares:

=========  =====  ===========  =====  ====  ======  ====  ====  ====  ========  =====
Corner     Ratio  Band (vctl)  Total  Ring  Header  vtoi  Bias  Pump  Resistor  Logic
=========  =====  ===========  =====  ====  ======  ====  ====  ====  ========  =====
typical    14     3 (0.318)    7.06*  4.87  4.48    2.22  0.48  0.54  0.70      0.04
typical    16     5 (0.380)    6.90   4.70  4.60    1.88  0.44  0.53  0.61      0.04
typical    18     8 (0.347)    6.65   4.36  4.67    1.65  0.38  0.53  0.53      0.03
slow       14     3 (0.357)    8.41*  6.04  4.94    2.89  0.47  0.67  0.82      0.07
slow       16     6 (0.339)    8.04   5.64  5.05    2.49  0.41  0.66  0.70      0.06
slow       18     9 (0.336)    7.70   5.32  5.03    2.17  0.36  0.65  0.62      0.06
fast       14     3 (0.320)    6.13   3.92  4.29    1.75  0.53  0.44  0.59      0.02
fast       16     5 (0.368)    6.07   3.69  4.51    1.49  0.47  0.43  0.51      0.02
fast       18     8 (0.322)    6.15*  3.56  4.77    1.34  0.42  0.43  0.45      0.02
slow_cold  14     3 (0.397)    8.19*  6.08  4.90    2.26  0.49  0.56  0.62      0.04
slow_cold  16     6 (0.389)    7.71   5.51  4.96    1.91  0.41  0.56  0.55      0.04
slow_cold  18     9 (0.390)    7.38   5.15  4.95    1.66  0.37  0.56  0.48      0.04
fast_hot   14     1 (0.286)    6.62*  4.60  3.87    2.56  0.59  0.53  0.75      0.04
fast_hot   16     3 (0.314)    6.49   4.28  4.26    2.17  0.51  0.53  0.66      0.04
fast_hot   18     5 (0.349)    6.39   4.07  4.47    1.87  0.46  0.53  0.58      0.04
=========  =====  ===========  =====  ====  ======  ====  ====  ====  ========  =====

Groups of devices within the header and bias sources, in ps rms at the outputs, from the same
runs: the band cells' ramp resistors (Ramp), the nbr mirror (nbr), the cells' sinks (Cell,
first column), the cells' pass and bypass switches (Cell, second column), the DAC's copy of
nbf (DAC) and the nbf filter resistor (nbf). The first two are parts of the header source,
and nbf is part of the bias source:

=========  =====  ====  ====  ====  ====  ====  ====
Corner     Ratio  Ramp  nbr   Cell  Cell  DAC   nbf
=========  =====  ====  ====  ====  ====  ====  ====
typical    14     2.93  1.92  0.79  0.05  0.03  0.48
typical    16     3.38  1.79  0.89  0.06  0.04  0.43
typical    18     3.70  1.63  0.97  0.06  0.05  0.37
slow       14     2.79  2.24  0.96  0.08  0.03  0.46
slow       16     3.42  2.06  1.16  0.10  0.05  0.40
slow       18     3.69  1.89  1.23  0.11  0.06  0.36
fast       14     3.24  1.63  0.64  0.04  0.02  0.53
fast       16     3.70  1.48  0.72  0.05  0.03  0.47
fast       18     4.13  1.38  0.80  0.06  0.05  0.42
slow_cold  14     2.93  2.25  0.91  0.06  0.03  0.49
slow_cold  16     3.46  2.05  1.08  0.07  0.05  0.41
slow_cold  18     3.73  1.88  1.15  0.07  0.07  0.36
fast_hot   14     2.07  1.82  0.46  0.08  0.02  0.59
fast_hot   16     3.07  1.64  0.68  0.12  0.02  0.51
fast_hot   18     3.54  1.54  0.78  0.13  0.03  0.46
=========  =====  ====  ====  ====  ====  ====  ====

Lock point and loop from the same runs. Codes are the search's trials, Offset the ring's
frequency in lock against ratio x 250 MHz (ppm), Kvco the vctl step's slope (GHz/V), Icp the
pump sweep at the lock vctl (uA), BW the closed-loop bandwidth of the reference transfer
(MHz), the two df/dI the slopes at itune and nbr (GHz/mA), h_rms the rms sensitivity
(rad/fC), Kick the distinct kick phases, Ring the ring runs made and Current the vco and vtoi
supply (mA). The current for the ring stages' 2 ps, which these runs printed for the whole
supply, is now taken for the ring core alone (section Ring core):

=========  =====  =========  ====  ========  ======  ====  =====  ====  =====  =====  ======  ====  ====  =======
Corner     Ratio  Codes      Band  vctl (V)  Offset  Kvco  Icp    BW    df/dI  df/dI  h_rms   Kick  Ring  Current
=========  =====  =========  ====  ========  ======  ====  =====  ====  =====  =====  ======  ====  ====  =======
typical    14     8 4 2 3    3     0.3175    -855    1.88  18.07  4.65  -3.75  3.55   0.0504  32    1     2.72
typical    16     8 4 6 5    5     0.3800    -1173   1.81  20.34  4.42  -3.64  3.51   0.0517  32    1     2.93
typical    18     8 4 6 7    8     0.3466    -1654   1.79  23.08  4.40  -3.53  3.42   0.0521  25    1     3.19
slow       14     8 4 2 3    3     0.3567    -790    1.62  15.13  3.98  -4.28  3.89   0.0579  32    1     2.28
slow       16     8 4 6 5    6     0.3393    -1384   1.56  17.35  3.86  -4.11  3.80   0.0586  25    1     2.49
slow       18     8 12 10 9  9     0.3358    -1730   1.50  19.48  3.72  -3.93  3.68   0.0592  27    1     2.71
fast       14     8 4 2 3    3     0.3200    -761    2.06  21.98  4.94  -3.13  3.03   0.0409  32    1     3.33
fast       16     8 4 6 5    5     0.3676    -1194   2.02  24.88  4.80  -3.08  2.94   0.0415  25    1     3.58
fast       18     8 4 6 7    8     0.3220    -1583   1.98  28.18  4.72  -3.02  2.92   0.0428  25    1     3.90
slow_cold  14     8 4 2 3    3     0.3969    -745    1.54  14.68  3.69  -4.11  4.12   0.0658  27    1     2.27
slow_cold  16     8 4 6 7    6     0.3885    -1556   1.56  16.80  3.74  -3.99  4.06   0.0656  25    1     2.48
slow_cold  18     8 12 10 9  9     0.3899    -2077   1.52  18.86  3.65  -3.85  3.93   0.0657  32    1     2.70
fast_hot   14     8 4 2 1    1     0.2860    -445    1.99  22.31  4.85  -3.58  3.24   0.0434  27    1     3.09
fast_hot   16     8 4 2 3    3     0.3143    -642    1.99  25.29  4.81  -3.48  3.14   0.0441  27    1     3.33
fast_hot   18     8 4 6 5    5     0.3488    -911    1.94  28.19  4.64  -3.38  3.11   0.0449  32    1     3.57
=========  =====  =========  ====  ========  ======  ====  =====  ====  =====  =====  ======  ====  ====  =======

Where the search's last trial is below the band picked, the check moved the code up by one
(at typical ratio 18, code 7 counted more than 3 counts short, so band 8). The ring in lock
runs 0.04 to 0.21 % below its target at the band run's vctl, because with slow high each
enabled cell's gate sits 0.3 to 0.5 mV below nbd (Drop, below). These runs still shunted the
oscillator decks with 300 Gohm, which gave 0.26 mV of that at typical. In lock the loop would
take the offset up with 1 to 6 mV more vctl. The Kvco of the vctl step (1.78 to 1.88 GHz/V
at typical) is a local slope and lies near the blocks bench's spans over the window (1.64 to
1.87 GHz/V at typical, CI run of commit 6812d76).

Measured inputs and CPU seconds of the same runs. Preset is the level at which preset holds
vctl, R, C1 and C2 are the filter run's, Pulse is the PFD's reset pulse, Edge the logic stage
figure, Drop the ratio-18 lock state's gate drop below nbd, and the last five columns the
bench's own CPU accounting (``cpu_search_s``, ``cpu_ring_rNN_s`` with the ring, stage and
header runs, ``cpu_seconds``):

=========  ==========  ========  =======  =======  ==========  =========  =========  ======  =======  =======  =======  =====
Corner     Preset (V)  R (kohm)  C1 (pF)  C2 (pF)  Pulse (ps)  Edge (fs)  Drop (mV)  Search  Ring 14  Ring 16  Ring 18  Total
=========  ==========  ========  =======  =======  ==========  =========  =========  ======  =======  =======  =======  =====
typical    0.3485      8.500     60.00    2.700    64.8        32.6       0.39       44      75       68       78       275
slow       0.3494      10.200    72.00    3.240    94.4        58.6       0.53       46      75       67       58       253
fast       0.3418      6.800     48.00    2.160    47.1        18.5       0.32       42      85       78       72       286
slow_cold  0.3465      10.200    72.00    3.240    77.6        39.3       0.43       57      77       76       56       274
fast_hot   0.3396      6.800     48.00    2.160    62.5        36.3       0.38       38      59       66       64       235
=========  ==========  ========  =======  =======  ==========  =========  =========  ======  =======  =======  =======  =====

The machine ran two of these benches and four to seven other runs at a time (load 6 to 9 on
8 cores), as in a whole CI run, so the CPU figures are close to what CI sees. The bench's
entry in ``signoff/fabricpll.toml`` gives it 20 minutes.

The plot (``doc/plots/phase-noise.png``, ``make phase-noise``, noise bench at typical, commit
217e674, same figures as the typical run above) shows L(f) at the outputs by source at the
worst ratio, ratio 14, band 3 at 0.318 V. The dashed orange line is the ramp resistors' part
of the header source and the dashed grey one the free-running ring stages' noise moved to
the outputs, which the loop's high-pass leaves alone above about 5 MHz. The ramp resistors
sit on each enabled cell's gate behind 100 Mohm and 0.1 pF (16 kHz), so their noise is flat
up to there and falls as 1/f^2 above it, and as phase noise it peaks near 100 kHz inside the
loop's bandwidth.

Ring core
~~~~~~~~~

The ring core is the ring's own sources, switches and latches, the devices of the eight ring
nodes' stages, and its noise is the ring source (``share_ring_rNN_ps``). It draws little of
the oscillator's supply (0.31 of 2.73 mA at typical, ratio 14). The header diode, the nbr and DAC copies and vtoi draw the rest, and
their noise is counted in the header and vtoi sources, not in the ring's. The ring run
therefore saves the drain currents of every stage's main and latch sources (Nsp and Nlp from
vdd, Nsn and Nln to vss), through which all of the core's current flows, and averages their
sum over the whole periods of the window before the steps (``ring_core_rNN_ma``). The core
draws current on its edges only, so what it takes from vdd and what it returns to vss must
agree within 3 %, or the bench fails. In the run below they agree within 0.1 %.

Scaling every core device and its current by m at the same frequency divides the ring
stages' phase noise by m, so their share falls as 1/sqrt(m). The core current that brings the
share to 2 ps is then I_core (share / 2 ps)^2 (``ring_core_for_2ps_rNN_ma``). At ratio 14,
for example, the stages give 4.96 ps with 0.310 mA, so 2 ps needs 0.310 x (4.96 / 2)^2 =
1.90 mA. The header current need not grow with the core, because the header's mirror ratio
can be raised to feed it, and the bias path's noise then stays where it is.

The figures below come from one run of the noise bench at typical on the uncommitted work of
today's tree (``signoff sim signoff/fabricpll.toml noise --corner typical``, schematic), an
estimate from simulated sensitivities and device noise. Jitter and shares are in ps rms at
the outputs and currents in mA. Supply is the vco and vtoi supply
(``vco_vtoi_supply_rNN_ma``):

=====  ===========  =====  ====  ============  ===========  ======  =========  ========
Ratio  Band (vctl)  Total  Ring  Header diode  Base device  Supply  Ring core  For 2 ps
=====  ===========  =====  ====  ============  ===========  ======  =========  ========
14     3 (0.317)    7.12*  4.96  1.92          1.87         2.73    0.310      1.90
16     5 (0.380)    6.83   4.64  1.75          1.61         2.93    0.350      1.88
18     8 (0.346)    6.65   4.33  1.60          1.41         3.19    0.390      1.83
=====  ===========  =====  ====  ============  ===========  ======  =========  ========

No jitter figure depends on the core current, and the total at ratio 14 matches the 7.12 ps
of the whole CI run of commit e4562d1. At ratio 14 the header source's 4.49 ps holds the
ramp resistors' 2.94 ps, the header diode's 1.92 ps, the nbr mirror's 1.92 ps and the base
device's 1.87 ps. The run printed 205 CPU seconds (``cpu_seconds``, 51 to 59 s for each
ratio's ring, stage and header runs), against 474 s inside that CI run on a loaded machine.

What changed from the searching state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The estimate before this bench (section Earlier estimate) held slow low in every deck, took
its lock points by hand and used a stand-in loop with the plan's C1 of 80 pF. At typical,
ratio 18, with the same cells:

=================================  ==========================  ==========================
Share (ps rms)                     Searching state, stand-in   In lock, noise bench
                                   loop, band 8 at 0.364 V     band 8 at 0.347 V
=================================  ==========================  ==========================
Total                              6.57                        6.65
Ring stages                        4.12                        4.36
Header                             4.76                        4.67
of it the ramp resistors           not in the deck             3.70
of it the cells' switches          3.34                        0.06
of it the DAC's copy of nbf        1.92                        0.05
of it the nbr mirror               1.59                        1.63
vtoi                               1.62                        1.65
Bias (nbf filter resistor)         0.62 (0.62)                 0.38 (0.37)
Pump                               about 0.5                   0.53
Filter resistor                    about 0.5                   0.53
=================================  ==========================  ==========================

With slow high the switches and the DAC's copy sit in front of the 16 kHz ramp filter, and
their shares fall to under 0.1 ps. The ramp resistors take their place with 2.1 to 4.1 ps,
the reverse of the searching state's shares and close to the 3.9 ps of the one hand run made
there. The bias share fell because the part of nbf's noise that reaches the header through
the band cells now passes their 16 kHz ramp filter as well. C1 accounts for little of it: the
same run's sources through the linear model with C1 at 80 pF give 0.43 ps for the bias and
5.03 ps for the header. The total at ratio 18 hardly moved, but ratio 14 is now the
worst at typical, slow and both crossings and ratio 18 at fast. The searching state's figures
for ratio 18 at slow and fast were 8.04 and 5.44 ps, against 7.70 and 6.15 ps in lock.

Cost
~~~~

The estimate before this bench took 4 to 12 CPU minutes a ratio on the loaded machine. A
development run of it at typical, ratio 18, on a quiet machine took 162 s: 104 s for the ring
transient (33.6 ns, 17189 time points, 24 kicks 4.382 periods apart read on op alone, 2 ns of
start and four step windows of 1.8 ns), 54 s for 48 separate ``.noise`` runs of the stage
fixtures, each of which solved and wrote all 48 fixtures, and 4 s for the header. The bench
now makes one stage run of 1 to 2 s, and its ring transient lasts 12 to 16 ns: every node's
edges are read, so one period after a kick is enough before the next, the period comes from
0.7 ns of quiet start, and the step windows last 0.4 ns after settling times measured for each
step. The two header ``.noise`` runs take 5 to 11 s, because each of their operating points
needs gmin stepping. The ring's time step stays at 2 ps: in development runs of the kick
transient at typical, ratio 18, 2.5 and 3 ps cut its time points by 18 and 31 %, but moved
the ring's frequency by -0.03 and -0.05 % and its phase noise at 1 MHz by +0.15 and +0.09 dB.

Findings
--------

In lock the estimate is 1.5 to 2.1 times the 4 ps rows at every corner and ratio. The
largest source is the ring stages (3.6 to 6.1 ps), then the band cells' ramp resistors (2.1
to 4.1 ps), vtoi (1.3 to 2.9 ps) and the nbr mirror (1.4 to 2.3 ps). At typical the header
diode (1.6 to 1.9 ps) and the base device (1.4 to 1.9 ps) come close behind the nbr mirror.
The ring stages alone miss their 2 ps share. At typical the ring core would need 1.8 to
1.9 mA for it, against the 0.31 to 0.39 mA it draws today, with the header, copies and vtoi
left as they are (section Ring core). The ramp resistors' density on the gates goes as R
below their 16 kHz corner and as 1/(R C^2) above it, so a capacitor ten times larger with a
resistor ten times smaller keeps the corner and lowers their density ten times and their
share about three times. These changes are the oscillator's rework for jitter, which this
bench does not make.

Earlier estimate
----------------

Before the noise bench the estimate ran outside CI from the command
``python -m fabricpll.model.noise`` (since removed), with slow low in every deck, the lock
points given by hand and a stand-in loop (the standard charge-pump loop with R 8.5 kohm, C1
80 pF and C2 2.7 pF scaled by the corner and the nominal pump current). Its kick run placed
24 kicks 4.382 periods apart and read op's rising edges alone, and its sensitivity table was
read by straight lines. For the cells as first built it gave 17.83, 19.29 and 17.40 ps at
typical, slow and fast and 19.43 and 16.61 ps at slow_cold and fast_hot, ratio 18 the worst
at every corner. Three sources outside the ring stages carried most of it, in ps rms at ratio
18 (searching state, stand-in loop, cells as first built):

========================================  ========  ========  ========  =========  ========
Device                                    typical   slow      fast      slow_cold  fast_hot
========================================  ========  ========  ========  =========  ========
nbf low-pass resistor (bias, Rfilt)       13.82     13.58     14.78     13.49      14.21
band DAC's nbf copy (vco, Nq1 to Nq4)     8.20      10.09     6.96      9.90       4.94
nbr mirror (vco, Ncp and Ncn)             3.24      3.79      2.67      3.72       3.00
========================================  ========  ========  ========  =========  ========

Each of the three had one attempt, below. In lock the DAC's copy no longer matters (section
What changed from the searching state), but its attempt is kept.

Attempts
~~~~~~~~

Three circuit changes were tried, one on each device group of the findings. Each was meant
to keep the DC current of the header, the band cells and the ring, and the band table.
Attempts 2 and 3 do, while attempt 1 moves nbf by about a millivolt through leakage (below).
Every row below is one run of the earlier estimate at typical, ratio 18, band 8 at 0.337 V,
on the cells with that attempt and every attempt above it, so each row's "before" is the row
above it. Attempt 3 was run at vctl 0.364 V, which brings the ring
back to 4.50 GHz after attempt 1 had moved it (below). The blocks bench then picked 0.370 V.
The figures are estimates from simulated sensitivities and device noise (schematic, stand-in
loop), in ps rms at the outputs, typical, ratio 18.

=======  ==========================================  =====  =====  ======  ======  ======  ======  =====  =======  ====
Attempt  Change                                      Total  Bias   Header  Rfilt   DAC     nbr     Ring   CPU (s)  Kept
                                                                                   copy    mirror
=======  ==========================================  =====  =====  ======  ======  ======  ======  =====  =======  ====
none     cells as first built                        17.83  14.26  9.69    13.82   8.20    3.24    4.19   345      
1        bias: Rfilt 10 Mohm, Cfilt 15 pF, 100-fin   10.90  0.63   9.85    0.62    8.38    3.19    4.26   719      yes
         Nsw, charge boost while fast is high
2        vco_dac: nbf copy at 320 uA, 1:1 mirror     7.19   0.61   5.48    0.60    1.91    3.18    4.25   742      yes
3        vco: nbr copy 432 fins (1:2 of the header)  6.57   0.62   4.76    0.62    1.92    1.59    4.12   382      yes
=======  ==========================================  =====  =====  ======  ======  ======  ======  =====  =======  ====

The vtoi, pump, filter resistor and logic shares stay at 1.6, 0.5, 0.5 and under 0.1 ps. The
ring transients of attempts 1 and 2 ran twice, because the ring ran about 1.2 % below its
target and the kicks bunched, which doubles their CPU. Attempt 3 at vctl 0.337 V ran twice
as well, and its second transient stopped with "Timestep too small" on a kick's edge.

After the three attempts the ring stages are the largest source (4.12 ps), and the header
source (4.76 ps) comes next. Within the header the largest group is now the band cells'
pass and bypass switches (Npass and Nbyp, 2 fins each, in series with every enabled cell's
gate while slow is low). Their channel noise sits on the cell gates and gives 3.34 ps
(3.29 ps for the cells as first built, printed as ``jitter_cell_switches_ps``).

The blocks bench at typical (``signoff sim signoff/fabricpll.toml blocks --corner typical``)
meets every row it measures, before and after (neither jitter nor cold start printed a figure then).
The figures that moved are below. The others (Kvco 1.61 to 1.84 GHz/V, divider tail step
10.79 uA, reference spur -119.7 dBc) moved by under 0.5 %.

==========================  ======  =====
Figure                      Before  After
==========================  ======  =====
vco_fmin_ghz                2.740   2.699
vco_fmax_ghz                5.978   5.910
band_overlap_pct            57.00   57.43
lock_vctl_r18_v (band 8)    0.337   0.370
bw_min_mhz                  3.82    3.74
bw_max_mhz                  4.62    4.50
peaking_db                  0.67    0.68
bias_settle_ns              34.6    68.5
CPU (s)                     1198    1289
==========================  ======  =====

The curves sit 1.1 to 1.5 % lower at the same vctl, so the lock points rise by 0.026 to
0.033 V at ratios 14, 16 and 18. The cause is the larger nbf resistor of attempt 1 (below).

With all three attempts the estimate also ran at slow and fast, ratio 18 (band 9 at 0.366 V and
band 8 at 0.341 V). The blocks bench has not run
there since, so these picks are the oscillator note's raised by the 0.033 V that typical
rose. The slow ring ran at 4.516 GHz and its transient ran twice. The figures are estimates
from simulated sensitivities and device noise (schematic, stand-in loop), in ps rms. The DAC
copy, nbr mirror and cell switches are parts of the header source, and Rfilt is part of the
bias source.

=========  ======  ======  =====  =====  ======  ====  ====  ====  ======  ========  =======
Corner     Total   Total   Ring   vtoi   Header  DAC   nbr   Bias  Rfilt   Cell      CPU (s)
           before  after                         copy  mir.                switches
=========  ======  ======  =====  =====  ======  ====  ====  ====  ======  ========  =======
typical    17.83   6.57    4.12   1.62   4.76    1.92  1.59  0.62  0.62    3.34      382
slow       19.29   8.04    5.03   2.06   5.83    2.35  1.83  0.57  0.56    4.19      576
fast       17.40   5.44    3.40   1.32   3.94    1.66  1.51  0.73  0.72    2.59      392
=========  ======  ======  =====  =====  ======  ====  ====  ====  ======  ========  =======

Attempt 1, nbf low-pass (bias cell)
  Rfilt went from 2.5 to 10 Mohm and Cfilt from 1.2 to 15 pF, which puts the density above
  the corner 625 times lower and the corner at 1.1 kHz. At nb's own 10 uA the 15 pF would not
  charge within the 256 ns of bias settle, so the bypass switch went from 8 to 100 fins and a
  charge boost adds eight units into nb and eight nb diodes while fast is high (Bias cell,
  section Design). The bias measurement (``python -m fabricpll.bias``) gives the nbf settling
  times below, before and after. The startup bench at typical (``signoff sim
  signoff/fabricpll.toml startup --corner typical``, 1310 CPU s) gives 30.83 ns for the
  oscillator and 17.32 ns for the divider, against 63.35 and 13.69 ns in the CI run of
  commit 9921d3c and the 256 ns rows. At slow (1208 CPU s) it gives 93.05 and 27.63 ns,
  against 60.62 and 21.76 ns in that run, and at fast (1416 CPU s) 38.44 and 8.86 ns,
  against 35.78 and 7.37 ns.

  ==========  ======================  ======================
  Corner      nbf settle before (ns)  nbf settle after (ns)
  ==========  ======================  ======================
  typical     34.6                    68.5
  slow        105.4                   139.6
  fast        33.1                    36.4
  slow_cold   98.5                    126.1
  fast_hot    40.1                    57.4
  ==========  ======================  ======================

  The larger resistor carries the gate leakage of nbf's loads and the wider switch's leakage,
  so nbf sits about a millivolt under nb. An operating point of bias, vtoi and vco at the
  lock point, run by hand with the decks' 10 Gohm shunts, put it 1.4 mV under nb at typical
  (0.2 mV before), 0.4 mV of it through the shunt. In the estimate's ring run at band 8 and
  vctl 0.337 V the ring ran at 4.451 GHz against 4.506 GHz before.
  The loop takes such an offset up in vctl, and the blocks bench's lock points rose by
  0.03 V. The resistor stays at 10 Mohm because a larger one would move the band curves
  further.

Attempt 2, band DAC's copy of nbf (oscillator cell)
  Nq1 to Nq4 went from 2, 2, 8 and 8 fins to 64 fins each, so the copy carries 320 uA through
  a 1:1 pmos mirror and nbd keeps its 5 uA a fin. The copy's white noise relative to its
  current falls about 32 times, and the 1:4 mirror no longer multiplies Nq1 and Nq2's noise.
  The cells' current is unchanged, but the oscillator cell draws 0.56 mA more. A hand-run
  operating point of bias, vtoi and vco at band 8 and vctl 0.364 V gives 2.25 and 2.81 mA of
  supply before and after, with nbd and itune within 0.1 mV of their former levels. A low-pass on nbd after the copy was not
  tried. Its corner would have to lie far below the loop's bandwidth, so the cells would
  settle over tens of microseconds after power-down, and the oscillator cell has no fast
  input for a bypass like the bias cell's.

Attempt 3, nbr mirror (oscillator cell)
  Ncp and Ncn went from 108 to 432 fins. The nbr diode keeps its current density, so every
  nmos ring source copies the same current, and the mirror's noise relative to its current
  falls four times. The copy draws 0.44 mA more (2.81 to 3.25 mA in the same operating
  point), and itune and nbr stay within 0.1 mV. A capacitor on nbr was not tried. nbr
  is a diode of a few hundred ohms, so a pole below the loop's bandwidth would need
  nanofarads. A resistor before the capacitor would make the nmos sources lag the header,
  and the oscillator's gain would then fall above the filter's corner.

Failures
--------

.. list-table::
   :header-rows: 1

   * - What failed
     - Cause
     - Fix
   * - The estimate's shares were those of the search, not of lock: the band cells' switches
       gave 3.34 ps and their ramp resistors nothing
     - Every noise deck held slow low, which shorts each cell's 100 Mohm ramp resistor
     - The ring and header runs hold slow high. The switches now give under 0.15 ps and the
       ramp resistors 2.1 to 4.1 ps
   * - Kick runs ran twice when the ring ran some tenths of a percent off its plan
     - The kicks' fraction of a period fell near a simple ratio and the kicks bunched
     - The lock point comes within 0.21 % of the target from a second band-run point placed
       near it, the spacing of 1.482 periods keeps 24 or more distinct phases within 0.2 %,
       and a run outside that is made again at its measured rate
   * - A slow run read the ring stages' share as 14.6 ps at ratio 14 (h_rms 0.111 rad/fC)
     - Four pairs of kicks fell within 0.001 of a cycle of each other, and the spline through
       each pair swung far off between them
     - Kicks within 0.01 of a cycle are averaged first (h_rms 0.058 rad/fC)
   * - At slow_cold the search runs stopped with "Timestep too small" at the first point
     - With the project's 1 Tohm shunt the operating point was not solved, even from node sets
       taken from a 10 Gohm solution
     - Every stack node of the cells was given a DC path, and the oscillator decks now
       converge there without a shunt (Lock point)
   * - At fast_hot the search stopped with no frequency for code 0 at ratio 14
     - Every trial ran fast, so the check counted code 0, which no search run had measured
     - The check measures the kept codes it lacks before it counts

What was not run
----------------

- The estimate is taken at the band run's vctl, where the ring runs up to 0.21 % below its
  target. A run at the vctl that puts it on target (1 to 6 mV higher) was not made.
- The search takes each count as its mean. Where a code lies within 1/64 above its target,
  the logic may keep it, and the bench then picks the band below.
- The logic blocks' figure rests on one output buffer's stage and a count of stages. It is
  under 0.1 ps at every corner, so a factor of several would not change the total.
- The divider's tail noise through the unfiltered nb is not counted.
- The reference is taken as noiseless.
- The ring core current and the current that brings the ring stages to 2 ps were measured at
  typical only (section Ring core).
- The bench has not yet run inside a whole CI run. Its CPU figures come from the runs above,
  made beside four to seven other runs.
- The sensitivity's spline error (within 3 % of 96 kicks) was checked at typical, ratio 18,
  only.
