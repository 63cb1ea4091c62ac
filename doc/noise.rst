Random jitter estimate
======================

The jitter rows (blocks.jitter_rms_ps) hold an estimate of the random jitter at the outputs,
integrated from 10 kHz to 125 MHz. ngspice devices are silent in a transient, so no run of the
PLL shows random jitter. We measure instead how sensitive the circuit is to a small
disturbance, take each device's current noise density from ``.noise`` at the circuit's bias
points, and shape every source by its transfer through the loop. Every figure in this note is
a model figure, an estimate from simulated sensitivities and device noise on the schematic
(transistors, ASAP7 compact model, wire loads). None of it is a measured jitter.

The code is ``fabricpll/model/isf.py`` (the oscillator's sources) and
``fabricpll/model/noise.py`` (the other sources, the shaping and the integration). A corner is
run with::

    .venv/bin/python -m fabricpll.model.noise --corner typical \
        --pick 14:3:0.308 --pick 16:5:0.370 --pick 18:8:0.337 --plot doc/plots/phase-noise.png

where each ``--pick`` gives a ratio's band and vctl as the blocks bench's band search picks
them ("Oscillator and fine tune", section Results). The blocks bench is meant to call
``noise.print_figures`` with the picks of its own band run. The kick and step sources below are
ideal current and voltage sources, used as measurement stimuli only, and no source stands in
for a block. The noise decks select the Sparse solver, because KLU breaks ``.noise``.

Sources
-------

=============  ======================================  ===========================================  ====================
Source         Devices                                 Measurement                                  Transfer
=============  ======================================  ===========================================  ====================
ring           the eight ring nodes' stages            kicks for the sensitivity, ``.noise`` of     oscillator
                                                       one stage at 24 points of the cycle
header         header diode, base device, band DAC     ``.noise`` into itune and nbr, times the     oscillator
               and its local nbf copy, nbr mirror      ring's df/dI
vtoi           vtoi                                    as the header                                oscillator
bias           bias cell, nbf low-pass and its         as the header                                oscillator
               resistor
pump           cp and the bias unit feeding it         ``.noise`` of the output with up and dn      pump
                                                       both on, times the PFD's duty
resistor       the filter's R                          4kTR                                         resistor
qdiv           quadrature divider                      edge estimate, 2 stages                      none (at outputs)
buffers        release gate, qbuf                      edge estimate, 4 stages                      none (at outputs)
tspc           tap buffer, TSPC                        edge estimate, 5 stages                      reference
pfd            reference buffer, PFD                   edge estimate, 5 stages                      reference
=============  ======================================  ===========================================  ====================

The reference itself is taken as noiseless. The divider's tail current, which comes from the
unfiltered nb, is not counted, because an injection-locked divider follows its injection
inside the lock range.

Ring
~~~~

The ring deck is the one the band runs use (bias, vtoi and vco, with the divider as load, vctl
held by a source) at the ratio's band and vctl. One transient carries 24 current pulses of
0.5 fC each (a 5 ps trapezoid) into ra1, 4.382 periods of the ratio's target frequency apart,
so the kicks walk through the cycle. A ring that runs a few tenths of a percent off the target
can bunch the kicks, so a run whose kicks leave a gap of more than a tenth of a cycle is made
once more at the frequency it measured. The rising edges of op between kicks are fitted with one common period and one offset
for each gap, and the jump in offset across a kick is its phase shift. The kick's phase is read
from ra1's rising mid-rail crossing before it. Dividing the shift by the charge gives the
sensitivity h(x) = Gamma(x)/q_max in rad/C directly, so q_max never has to be guessed. The
table of 24 points is read by periodic linear interpolation, since a ring's sensitivity is
sharp at its edges. The largest kick moves the edges by 2 to 4 ps, about one percent of the
period. A development run with 1 fC kicks at typical, ratio 18, gave h_rms 0.0499 rad/fC against
0.0506 and the ring's L(1 MHz) within 0.12 dB, so the response is linear at 0.5 fC.

For the device noise, the ports of ra1's stage (in, opp, itune, nbr and out) are sampled at 24
points of one quiet cycle. Each point becomes a fixture of the stage with its ports held at
those voltages and out held through 1 ohm, so that ``.noise`` gives each device's short-circuit
noise current into the node, split into white and flicker parts. This is done for the kicked
stage and for a plain stage driven with the same voltages, which stands for the other seven
nodes.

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

The same transient ends with three steps, each held for 1.8 ns: 10 uA into itune, 2 uA into
nbr, and 10 mV on vctl. The frequency of op before and after each step gives df/dI at itune,
df/dI at nbr and Kvco. A second deck holds bias, vtoi and vco at the lock point (the ring at
its metastable operating point, which the header sees only through gates) and runs ``.noise``
with a current source into itune, then into nbr, as the input. Each device's output density
divided by the gain squared is its noise current into that node. The nbr mirror's two devices
are read from the nbr run and every other device from the itune run. The frequency noise is
(df/dI)^2 times the current density, and the phase noise is that over f^2. The bias's noise
reaches itune through the nbf low-pass and every device that nbf feeds, so its filtering is in
the figure without any assumption.

Pump, resistor and logic edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pump deck holds up and dn on, the ratio's segments selected and out at the lock vctl through
1 ohm, with the bias cell feeding nb. In lock both currents flow only for the PFD's minimum
pulse (64, 94 and 47 ps at typical, slow and fast, from "Phase detector, charge pump, loop
filter and window comparator", section Results), so the white density is scaled by the duty
(pulse over reference period) and the flicker density by its square. The filter resistor gives
4kTR at the corner's temperature and rscale.

The logic blocks are a simple and stated estimate. One output buffer with its output held at
mid-rail gives the on device's white noise S and current I, and the edge's charge noise over
the time to mid-rail, tau = cload vdd / 2I, gives sigma_t^2 = S tau / (2 I^2) for one stage (33
fs at typical). Each block counts the stages in the table above. The divider and buffers add
white phase noise at the outputs, and the TSPC and PFD add white timing noise at the 250 MHz
reference, which the loop passes as reference noise.

Loop and integration
~~~~~~~~~~~~~~~~~~~~

``noise_by_source`` takes every source's density with the key of its transfer to the
oscillator's phase, and divides the result by 4 for the outputs at half the oscillator's
frequency. ``jitter_rms`` integrates the output phase noise from 10 kHz to 125 MHz, exactly for
power laws between the points, and divides by 2 pi times the output frequency. The transfers
should be the linear model's. Until it is merged, ``noise.py`` uses a stand-in of its own, the
standard charge-pump loop with R 8.5 kohm, C1 80 pF and C2 2.7 pF scaled by the corner,
the nominal pump current over rscale, and the Kvco measured in the ring run. The stand-in is
to be replaced by the linear model's transfers at integration.

Results
-------

The figures in this section are those of the cells as first built, before the three
attempts below (section Attempts). They come from one run of the command above at each of
the five corners, with the picks of the oscillator's note (band and vctl in the second table). The rows take the worst
ratio, which is ratio 18 at every corner: 17.83 ps at typical, 19.29 ps at slow and 17.40 ps at
fast (row jitter), and 19.43 ps at slow_cold and 16.61 ps at fast_hot (row jitter_crossings),
against a limit of 4 ps. The fast figures are that run's outputs read again by the committed
code (``--reuse``), which adds the bias cell's resistors to the pump's sum. A second run at
slow with the committed code gave the same figures. At slow_cold the ratio 16 and 18 transients ran twice,
because the ring ran 0.36 and 0.35 % off its target and the kicks bunched. CPU is the ngspice time of one ratio (ring transient, stage and
header noise, pump noise), from the kernel's accounting of the child processes. A corner with
all three ratios takes 14 to 29 CPU minutes.

Jitter by source in ps rms at the outputs, 10 kHz to 125 MHz (estimate from simulated
sensitivities and device noise, stand-in loop):

==========  =====  =====  =====  ======  ====  =====  ====  ========  =====  =======
Corner      Ratio  Total  Ring   Header  vtoi  Bias   Pump  Resistor  Logic  CPU (s)
==========  =====  =====  =====  ======  ====  =====  ====  ========  =====  =======
typical     14     16.92  4.41   6.87    2.21  14.62  0.53  0.70      0.04   289
typical     16     16.67  4.44   7.84    1.83  13.89  0.52  0.61      0.04   311
typical     18     17.83  4.19   9.69    1.63  14.26  0.52  0.53      0.03   271
slow        14     17.34  5.79   7.91    2.83  13.98  0.66  0.82      0.07   260
slow        16     18.59  5.36   10.26   2.49  14.30  0.64  0.70      0.06   275
slow        18     19.29  4.90   11.92   2.15  14.16  0.63  0.60      0.06   275
fast        14     17.38  3.91   5.66    1.73  15.85  0.42  0.57      0.02   376
fast        16     16.74  3.45   6.59    1.45  14.91  0.42  0.51      0.02   356
fast        18     17.40  3.13   8.07    1.28  15.03  0.42  0.44      0.02   330
slow_cold   14     18.02  5.74   8.41    2.21  14.67  0.59  0.61      0.04   446
slow_cold   16     17.60  4.98   10.16   1.80  13.33  0.61  0.55      0.04   655
slow_cold   18     19.43  4.79   12.26   1.61  14.19  0.59  0.47      0.04   647
fast_hot    14     16.18  4.28   4.41    2.34  14.75  0.62  0.74      0.04   417
fast_hot    16     16.29  3.90   5.72    2.10  14.57  0.63  0.65      0.04   419
fast_hot    18     16.61  3.79   6.74    1.83  14.56  0.62  0.57      0.04   399
==========  =====  =====  =====  ======  ====  =====  ====  ========  =====  =======

Logic is the root sum of the qdiv, buffers, tspc and pfd shares. The stage figure behind it
is 33, 59 and 18 fs per edge at typical, slow and fast.

Oscillator measurements from the same runs. df/dI is the frequency's slope against a current
into the node, h_rms the rms sensitivity per charge, L(1 MHz) the free-running ring stages'
phase noise at the oscillator, and the last column the vco and vtoi current that would bring
the ring stages' share to 2 ps (section Findings).

==========  =====  ===========  =====  =======  ========  ========  ======  ========  =======  =======
Corner      Ratio  Band (vctl)  f      Kvco     df/dI     df/dI     h_rms   L(1 MHz)  Current  For 2
                                (GHz)  (GHz/V)  itune     nbr       (rad/   (dBc/Hz)  (mA)     ps (mA)
                                                (GHz/mA)  (GHz/mA)  fC)
==========  =====  ===========  =====  =======  ========  ========  ======  ========  =======  =======
typical     14     3 (0.308)    3.502  1.90     -3.78     14.27     0.046   -81.8     1.83     8.9
typical     16     5 (0.370)    4.003  1.88     -3.65     13.73     0.050   -80.6     1.99     9.8
typical     18     8 (0.337)    4.506  1.79     -3.51     13.78     0.051   -80.2     2.20     9.6
slow        14     3 (0.352)    3.508  1.64     -4.25     15.46     0.057   -80.4     1.54     12.9
slow        16     6 (0.335)    4.010  1.55     -4.12     15.25     0.056   -80.1     1.71     12.3
slow        18     9 (0.333)    4.512  1.47     -3.89     14.78     0.055   -80.0     1.88     11.3
fast        14     3 (0.307)    3.498  2.02     -3.12     11.90     0.041   -82.1     2.23     8.5
fast        16     5 (0.354)    3.999  2.09     -3.11     11.87     0.041   -81.9     2.43     7.2
fast        18     8 (0.308)    4.501  2.02     -2.96     11.70     0.039   -81.9     2.69     6.6
slow_cold   14     3 (0.400)    3.523  1.57     -4.17     16.53     0.063   -80.5     1.53     12.6
slow_cold   16     6 (0.386)    4.015  1.65     -3.94     15.71     0.062   -80.5     1.70     10.5
slow_cold   18     9 (0.387)    4.516  1.51     -3.81     15.87     0.062   -80.1     1.86     10.7
fast_hot    14     0 (0.392)    3.508  2.02     -3.57     12.97     0.042   -81.3     2.01     9.2
fast_hot    16     3 (0.305)    4.001  2.02     -3.46     12.63     0.041   -81.0     2.25     8.6
fast_hot    18     5 (0.341)    4.505  1.94     -3.38     12.46     0.043   -80.3     2.43     8.7
==========  =====  ===========  =====  =======  ========  ========  ======  ========  =======  =======

The Kvco here is the local slope of a 10 mV step, and it lies near the band runs' spans over
the window (1.61 to 1.85 GHz/V at typical).

The plot (doc/plots/phase-noise.png) shows L(f) at the outputs by source at typical, ratio
18, from the run above. The dashed line is the free-running ring stages' noise moved to the
outputs, which the loop's high-pass leaves alone above about 5 MHz.

Findings
--------

For the cells as first built the estimate is four to five times the 4 ps rows at every
corner and ratio. Three sources outside the ring stages carried most of it, and the ring
stages alone miss their 2 ps share as well. The figures below (ps rms, ratio 18, the same
stand-in loop, cells as first built) are groups of devices within the header and bias
sources, each the root sum of its devices' shares. The command prints them as
``jitter_nbf_filter_ps``, ``jitter_dac_copy_ps`` and ``jitter_nbr_mirror_ps``. Each group has
since had one attempt (section Attempts).

========================================  ========  ========  ========  =========  ========
Device                                    typical   slow      fast      slow_cold  fast_hot
========================================  ========  ========  ========  =========  ========
nbf low-pass resistor (bias, Rfilt)       13.82     13.58     14.78     13.49      14.21
band DAC's nbf copy (vco, Nq1 to Nq4)     8.20      10.09     6.96      9.90       4.94
nbr mirror (vco, Ncp and Ncn)             3.24      3.79      2.67      3.72       3.00
========================================  ========  ========  ========  =========  ========

Bias low-pass resistor (bias cell)
  The 2.5 Mohm resistor of the nbf low-pass was itself the largest source. Its 4kTR sits on
  nbf unfiltered up to the 53 kHz corner and falls as 1/f^2 above it, and nbf sets well over
  1 mA of header, DAC and vtoi current. As phase noise it falls as 1/f^4 above the corner,
  while the loop's high-pass rises as f^4 below the filter's zero (234 kHz) and as f^2 from
  there to the bandwidth, so the product peaks near 100 kHz, falls slowly up to the bandwidth
  and integrates to about 14 ps. Above the corner the density goes as
  1/(R C^2), so a larger capacitor helps most. Reaching the bias's 0.6 ps share needs the
  density about 500 times lower. Attempt 1 made it 625 times lower (10 Mohm and 15 pF), and
  the resistor's share fell to 0.62 ps.

Band DAC's copy of nbf (oscillator cell)
  The DAC copied nbf with a 2-fin device at 10 uA and mirrored it into its cells with a gain
  of 44 at band 8, with no filter after the copy. The copy's white noise then reached the
  header unfiltered up to the nbd node's pole, some tens of MHz. This is the fault that the
  design review's finding DR-2 fixed for the bias, brought back inside the cell. Attempt 2
  runs the copy at 320 uA with a gain of 1.4 at band 8, and its share fell to 1.91 ps.

nbr mirror (oscillator cell)
  Ncp and Ncn copied the header into nbr at 1:8, and their noise moves every nmos ring source
  together. Attempt 3 copies it at 1:2, and its share fell to 1.59 ps.

Ring stages (oscillator cell)
  The ring stages' own share is 3.1 to 5.8 ps, against the 2.0 ps share of vco and vtoi in the
  plan. The free-running ring gives about -80 dBc/Hz at 1 MHz from 4.5 GHz, a figure of merit
  near -151 dBc/Hz with the vco and vtoi's 1.5 mW. Scaling every ring device and its current
  by m divides its phase noise by m, so the share reaches 2 ps with the vco and vtoi current
  of the last column of the oscillator table. At the worst ratio of each corner that is 9.8 mA
  at typical, 12.9 mA at slow and 8.5 mA at fast (6.9, 8.6 and 6.3 mW), and 12.6 and 9.2 mA at
  slow_cold and fast_hot, against the 1.5 to 2.7 mA drawn today and the plan's 2.5 mW. The
  white part dominates, and flicker gives under 0.5 ps of it.

Attempts
--------

Three circuit changes were tried, one on each device group of the findings. Each was meant
to keep the DC current of the header, the band cells and the ring, and the band table.
Attempts 2 and 3 do, while attempt 1 moves nbf by about a millivolt through leakage (below).
Every row below is one run of::

    .venv/bin/python -m fabricpll.model.noise --corner typical --pick 18:8:0.337

on the cells with that attempt and every attempt above it, so each row's "before" is the row
above it. Attempt 3 was run at vctl 0.364 V (``--pick 18:8:0.364``), which brings the ring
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
meets every row it measures, before and after (jitter and cold start print no figure yet).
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

With all three attempts the estimate also ran at slow and fast, ratio 18 (``--corner slow
--pick 18:9:0.366`` and ``--corner fast --pick 18:8:0.341``). The blocks bench has not run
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

What was not run
----------------

- The loop's transfers are the stand-in in ``noise.py``, not the linear model's, and the
  fit's pump current, minimum pulse and filter values are not used yet. The pump current is
  the nominal over rscale and the minimum pulse the pump note's value above (94 ps at a
  corner it does not list).
- The blocks bench does not call the estimate yet, so ``signoff`` has no jitter figure.
- The logic blocks' figure rests on one output buffer's stage and a count of stages. It is
  under 0.1 ps at every corner, so a factor of several would not change the total.
- The divider's tail noise through the unfiltered nb is not counted.
- The header and pump decks take a 10 Gohm shunt on every node for their operating points,
  70 pA at 0.7 V.
- Every deck holds slow low, as in band search and lock. Once the outputs are released slow
  is high, and each enabled band cell's gate then sits behind its 100 Mohm and 0.1 pF
  (16 kHz). That filters the DAC copy's and the cell switches' noise and adds the 100 Mohm
  resistors' own. One hand run at typical, ratio 18, with all three attempts, reran only the
  header deck with slow at vdd and read it with ``--reuse`` (the ring transient kept slow
  low). It gave 6.56 ps in all, with the DAC copy at 0.06 ps and the cell switches at
  0.07 ps, but the fifteen 100 Mohm resistors, read per device from the same outputs, at
  3.9 ps. The released state thus trades the switches' share for the ramp resistors', and
  the committed decks do not run it.
- After the attempts the estimate ran at typical, slow and fast, ratio 18 only (section
  Attempts). Ratios 14 and 16 and the crossings have not run. The blocks bench has run at
  typical only and the startup bench at typical, slow and fast. The qdiv_lock, settle,
  cycles (power row) and loop benches have not run on the changed cells.
