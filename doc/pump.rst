Phase detector, charge pump, loop filter and window comparator
===============================================================

These four cells turn the phase error between ref and fb into the control voltage vctl and
watch vctl for the drift tracker. Every figure below comes from ngspice runs of the schematic
(transistors, ASAP7 low-threshold devices) made by ``make pump CORNER=...`` at the corner
named, with the bias cell from ``cells/bias.sp`` unless the row says "bench current". The bench
current is an ideal 10 uA/rscale into a diode, which is what the bias convention promises.

Design
------

PFD
~~~

Each side is a flip-flop with D tied high, built from transistor gates. A NOR latch (m) is armed
while its clock is low, and an AOI/NOR latch (q) is set when the clock rises with m armed. The
reset r clears both latches, so a clock that is still high after reset cannot set q again. The
reset is NAND(qu, qd) through four l=40n inverters and a NAND with the inverted rst, so rst high
holds both outputs low. The delay gives a minimum pulse of 47 to 95 ps on both up and dn (table
below), well past the 20 ps the pump current takes to settle after an edge, so there is no dead
zone.

up is q through two inverters and upb is q through a pass gate and one inverter, so the two
complements cross together. A weak cross-coupled inverter pair between them keeps the crossings
aligned. The up drivers have 2 fins against 4 on dn. We found that the pmos switch's slower turn-on
left up short at zero phase error, and slowing its drive evens the charge out.

Charge pump
~~~~~~~~~~~

The pump is current steering. The up source (psrc) is steered either to out or to a steering node
(steer), and so is the down sink (nsrc). A unity-gain buffer holds steer at out, so a source's drain
does not jump when it is switched. A 1 pF capacitor on steer holds it while a one-sided pulse is
on, because the buffer is far slower than the pulse.

Currents are built from segments of 2.6 uA. The up side has 7 fixed segments of 5 fins plus one
for s0 and two for s1, all l=40n at about 0.5 uA a fin, so the source stays saturated down to
about 0.1 V. Disabled segments have their gate pulled to the rail. The down side has the same
segments of 4 nmos fins.

Up and down match through a replica. One up segment and one down segment are joined through
1-fin copies of the switches (1/8 of the 8-fin main switches at 1/8 of the current at ratio 16),
and an amplifier drives the down gate (vn) until the replica's midpoint (rep) sits at out. Both
sides then carry equal current at the actual vctl, even where the up source leaves saturation
near 0.5 V at the slow corner. The amplifier has an nmos pair, folded through mirrors, and a pmos
pair in parallel, so one of them works anywhere from 0.15 to 0.55 V. 4 pF on vn sets its
dominant pole.

=========  =================  ================================
s1 s0      Ratio              Segments (up and down)
=========  =================  ================================
0 0        14                 7
0 1        16                 8
1 0        18                 9
=========  =================  ================================

Loop filter and preset
~~~~~~~~~~~~~~~~~~~~~~

R (8.5 kohm) and C1 (52 pF) in series and C2 (2.7 pF) run from vctl to vss. C1 is smaller than
the plan's 80 pF so that a band picked up to about two thirds of a step off settles inside the
5 us cold start at slow_cold (doc/model.rst, section Cold start). Through R, C1 would take
8.5 kohm times 52 pF (440 ns) to settle, so the preset buffer drives the top of C1 directly.
It is a single-stage amplifier with a 400 uA tail (80 fins on nb), wide nmos inputs (200 fins) to
leave the tail 0.12 V at a 0.35 V input, and a 60-fin mirror. Its reference is 10 uA into
34.3 kohm of the filter's kind.

With preset low the tail gate goes to vss, the mirror gate to vdd and the output node (bo) to vdd,
and a 100-fin nmos pass device between bo and C1 has its gate at vss. That device's gate then sits
below both of its terminals by at least vctl, so it leaks under a nanoampere even at 125 C. A
plain off pmos on C1 leaked far more there (see the failures below).

Window comparator
~~~~~~~~~~~~~~~~~

The window comparator, its measurement in the blocks bench and its figures have notes of their
own (Window comparator).

Ports
-----

======  ===================================  ==========================================
Cell    Ports                                Notes
======  ===================================  ==========================================
pfd     vdd vss rst ref fb up upb dn dnb     rst high holds up and dn low
cp      vdd vss nb up upb dn dnb s0 s1 out   out is vctl
lpf     vdd vss nb vctl preset               preset high holds vctl at 0.35 V
wincmp  vdd vss nb vctl hi lo                hi above 0.46 V, lo below 0.24 V
======  ===================================  ==========================================

Results
-------

Pump currents
~~~~~~~~~~~~~

Static up and down currents into out, with up/upb and dn/dnb driven by logic levels through
1 kohm and out held by a bench source (pump run, ``measure_currents``). Each cell gives up/down
in uA.

=======  =====  ===========  ===========  ===========  ===========  ===========
Corner   Ratio  0.18 V       0.22 V       0.35 V       0.48 V       0.52 V
=======  =====  ===========  ===========  ===========  ===========  ===========
typical  14     18.11/18.10  18.08/18.06  17.76/17.75  17.06/17.06  16.70/16.70
typical  16     20.66/20.65  20.62/20.62  20.27/20.27  19.46/19.47  19.04/19.05
typical  18     23.19/23.20  23.16/23.17  22.77/22.78  21.86/21.87  21.38/21.40
slow     14     18.26/18.23  18.20/18.16  17.75/17.71  16.54/16.48  15.62/15.53
slow     16     20.80/20.77  20.72/20.71  20.21/20.20  18.80/18.79  17.69/17.71
slow     18     23.32/23.29  23.24/23.24  22.66/22.68  21.01/21.10  19.72/19.88
fast     14     18.81/18.79  18.79/18.77  18.50/18.49  17.79/17.80  17.52/17.53
fast     16     21.45/21.45  21.43/21.43  21.11/21.11  20.32/20.32  20.00/20.01
fast     18     24.09/24.11  24.07/24.09  23.72/23.73  22.84/22.83  22.48/22.48
=======  =====  ===========  ===========  ===========  ===========  ===========

========================================  =========  =========  =========
Figure                                    typical    slow       fast
========================================  =========  =========  =========
Worst up/down mismatch, 0.22 to 0.48 V    +0.11 %    -0.41 %    +0.13 %
Right sign at 0.18 and 0.52 V             yes        yes        yes
Idle current into out (nA)                -0.02      +0.57      -0.03
========================================  =========  =========  =========

The current at 0.35 V is 3.5 % under the targets (18.4, 21, 23.6 uA) at typical, and follows
the ratio within 0.2 %.

PFD and pump
~~~~~~~~~~~~

The PFD drives the pump at ratio 16, ref and fb come from 15 ps edges through 500 ohm, and fb is
offset from ref. The charge is the net charge into out per reference cycle, averaged over the
last two of four cycles (pump run, ``measure_pfd``). The gain is the charge less the charge at
zero offset, divided by Icp times the offset, and the static offset is the zero-offset charge
divided by Icp.

==========================  ============  ============  ============
Figure                      typical       slow          fast
==========================  ============  ============  ============
Charge at -100 ps (fC)      -2.069        -2.075        -2.136
Charge at -20 ps (fC)       -0.451        -0.462        -0.451
Charge at 0 ps (fC)         -0.044        -0.054        -0.030
Charge at +20 ps (fC)       +0.364        +0.354        +0.396
Charge at +100 ps (fC)      +1.984        +1.971        +2.084
Gain, -100 to +100 ps       0.999-1.006   1.000-1.012   0.997-1.008
Static offset (ps)          -2.2          -2.7          -1.4
Minimum up / dn pulse (ps)  64 / 65       94 / 95       47 / 47
PFD and pump power (uW)     42            40            47
==========================  ============  ============  ============

Preset and window comparator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The preset run starts C1 and vctl at 0 V and at 0.52 V, holds preset high for 400 ns and then
releases it (``measure_preset``). The C1 error is taken at 256 ns against the level held at
400 ns, worst of the two starts, and the leakage is the drift of C1 after release. The hi and lo
rows come from the earlier window run, which ramped vctl at 0.2 mV/ns through each trip and back
with no mismatch. The blocks bench's measurement at both supply ends with mismatch has replaced
it, and ``make pump`` now runs that one (Window comparator).

==========================================  ===============  ===============  ===============
Figure                                      typical          slow             fast
==========================================  ===============  ===============  ===============
Preset level, bias cell (V)                 0.341            0.392            0.290
Preset level, bench current (V)             0.349            0.351            0.351
C1 error at 256 ns, bias cell (mV)          -0.2             -1.1             -0.3
C1 error at 256 ns, bench current (mV)      -0.0             -1.7             -0.0
Leakage into C1 after release (nA)          0.01             -0.22            0.26
hi on / off, bench current (V)              0.460 / 0.438    0.456 / 0.438    0.462 / 0.441
lo on / off, bench current (V)              0.237 / 0.261    0.239 / 0.262    0.240 / 0.262
hi on / off, bias cell (V)                  0.454 / 0.432    0.502 / 0.487    0.387 / 0.358
lo on / off, bias cell (V)                  0.234 / 0.257    0.277 / 0.310    0.195 / 0.217
==========================================  ===============  ===============  ===============

With the present bias cell
~~~~~~~~~~~~~~~~~~~~~~~~~~

The tables above were made with the previous bias cell, whose unit rose with absolute
temperature over R. The present cell's unit goes as 1/R (Bias cell), and the blocks bench
(``signoff sim signoff/fabricpll.toml blocks --corner CORNER``, schematic) gives the pump
currents at 0.35 V below. Mismatch is the worst over the window, and the sign is checked at
0.18 and 0.52 V.

=========  ======  ======  ======  ======  ==============  ==========  ====  ==========
Corner     rscale  Icp 14  Icp 16  Icp 18  Icp 16 x        Mismatch    Sign  Idle
                   (uA)    (uA)    (uA)    rscale (uA)     (%)               (nA)
=========  ======  ======  ======  ======  ==============  ==========  ====  ==========
typical    1.0     17.99   20.53   23.07   20.53           +0.11       yes   -0.02
slow       1.2     15.17   17.29   19.41   20.75           +0.34       yes   +0.47
fast       0.8     21.91   25.01   28.10   20.01           +0.13       yes   -0.02
fast_hot   0.8     22.01   25.10   28.17   20.08           +0.26       yes   +0.57
=========  ======  ======  ======  ======  ==============  ==========  ====  ==========

Icp times R now holds within -2.5 and +1.1 % of typical, where it moved from 0.83 to 1.19
times with the previous cell. In the whole CI run of commit 8dbf01a (blocks bench, schematic)
the ratio-18 pump current is 19.10 uA at slow_cold with +0.11 % up/down mismatch, after the
band decks took their 10 Gohm shunt (Oscillator and fine tune, section Results).

The pump bench (benches/pump.py, ``signoff sim benches/crossings.toml pump --corner CORNER``,
schematic) runs the pump currents, the PFD charge, the preset and the window comparator with
the present bias cell. Its window trips and preset level from the earlier window run (no
mismatch, the corner's own supply), against the highest lock vctl that the blocks bench's band
search picks at the same corner:

==========================  ===============  ===============  ===============  ===============
Figure                      typical          fast             slow_cold        fast_hot
==========================  ===============  ===============  ===============  ===============
hi on / off (V)             0.459 / 0.437    0.450 / 0.429    no figure        0.440 / 0.423
lo on / off (V)             0.237 / 0.260    0.233 / 0.254    no figure        0.230 / 0.250
Preset level (V)            0.345            0.338            no figure        0.336
Highest lock vctl (V)       0.367            0.351            no figure        0.390
Bench CPU (s)               409              476              no figure        455
==========================  ===============  ===============  ===============  ===============

With the previous cell hi tripped at 0.387 V at the fast corner, above a lock point of
0.384 V. It now trips at 0.44 to 0.46 V at the corners run, at least 50 mV above every lock
point, and both thresholds hold within the unit's spread. The preset run's largest time step is
20 ps, because with 0.5 ns the bias cell's start from zero stopped the run at fast and
fast_hot with a time step too small at its resistor node. At slow_cold the bench stops in
the PFD run, whose operating point fails with the deck's 1 Tohm shunt, with an ideal 10 uA
source in place of the bias cell as well. The pump decks then took 10 Gohm, as the band decks
did. With the divider's decode rebuilt they take no shunt, except the window comparator's,
whose operating point still fails at slow_cold without one and takes 1 Tohm (Whole-loop
decks, section Operating points and shunts). The PFD run's operating point now converges at
slow_cold without a shunt in a design run, but the pump bench has not been rerun at slow_cold
since, nor at slow or at the two pairings.

Power
~~~~~

With the bias cell and preset low, the four cells draw 85 uW at typical: 42 uW in the PFD and pump
at 250 MHz (pump run), 14 uW in the filter's reference and 29 uW in the window comparator (preset
and window runs). While preset is high the preset buffer adds 217 uW at typical (preset run).

``make pump`` took 384, 448 and 464 s of CPU at typical, slow and fast (``cpu_total_s``), of which
the pump run took 192, 224 and 253 s (``cpu_s``) and the preset and window runs the rest.

Failures met
------------

These were met on earlier versions of the cells, which ``make pump`` cannot run again, so
each is kept in words and only the present figure is given.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - What failed
     - Cause
     - Fix
   * - Up/down mismatch outside 2 % near the top of the window at the slow corner, with rep below out
     - The matching amplifier's nmos pair had its drain on vn, in triode at high out, so the loop had little gain
     - The nmos pair is folded through mirrors, so only mirror devices sit on vn. Now -0.41 % worst (table above)
   * - PFD-plus-pump gain well under 1
     - steer was left to the buffer, which cannot follow a one-sided pulse, and the charge came back as sharing at the next edge
     - 1 pF on steer. The gain is now 0.997 to 1.012 (table above)
   * - Pump transient aborted (timestep too small) at the second ref edge
     - The bench source sat directly on out and the maximum step was 2 ps
     - 100 ohm in the holding source and a 1 ps maximum step
   * - Static offset at typical, with up short of dn at zero phase error
     - The pmos switch turns on later and off earlier than the nmos switch
     - 2-fin up drivers against 4 on dn. Half-size compensation devices on out changed nothing and were taken out
   * - Preset buffer leaked into C1 at 125 C, enough to add a large static phase error
     - A stacked off pmos on C1, at Vgs = 0 and 125 C
     - An nmos pass device whose gate sits below both terminals when off. Now under 1 nA (table above, the slow corner is at 125 C)
   * - Preset level low at the slow corner
     - 2-fin mirrors at high density lost current to their drain voltages
     - 8-fin mirrors and 34.3 kohm
   * - Window comparator aborted ngspice at its trips, and chattered on release
     - Hysteresis switches that opened the fin's drain node, and the fin's gate charge kicking rg and both thresholds with it
     - pmos and nmos steering on one gate, 20 fF on the pair outputs, 1 pF on rg, and a 10 ps maximum step in its bench
   * - Hysteresis far under its design value at the slow corner
     - A pmos steering pair with one gate at tlo could not turn its off side off at 125 C
     - Replaced by the pmos and nmos steering above
   * - lo threshold above 0.24 V
     - The mirror runs high with its drain at 0.24 V
     - 30.3 kohm for tlo

Open items
----------

The pump bench has not been run at slow or at the pairings of passives against transistors, and
the pump current tables above still come from the previous bias cell. The reference spur has
not been derived from these figures yet.
