Bias cell
=========

The bias cell makes the 10 uA unit that every analog block copies. The unit is the gate
voltage of a one-fin nmos_lvt diode forced across a resistor of the filter's kind, so it goes
as 1/R and holds over temperature. Every product of the unit and a resistor in the other cells
(the filter's preset level, the window comparator's thresholds, Icp times R) then holds over
the resistor spread and the temperature range alike.

Design
------

A one-fin nmos_lvt carrying 10 uA runs near its zero-TC density, where the falling threshold
and the falling mobility cancel. Its gate voltage (vref, about 0.44 V) then holds over -40 to
125 C at every process corner, while a three-fin diode at the same current falls as the
temperature rises. The pmos Npr sources the unit into Rref (44 kohm), and a small amplifier
drives its gate pb until the top of Rref (src) sits at vref. Two more pmos copies of pb feed the reference diode and the nb diode, so nb and pb both
follow the bias convention of 10 uA for each 2-fin device.

The amplifier is an nmos pair (8 fins each) on two 5 uA tails from nb, with 80 kohm between
the two sources and a pmos mirror load. The resistor lowers the pair's transconductance about
sevenfold, so 0.15 pF from pb to vdd makes the dominant pole and the tails can still slew pb
in a few nanoseconds. The diode's path back to the pair has the wrong sign, but 1/gm of the
diode is about a tenth of Rref, so the main loop wins.

With no current the cell rests at zero, so a start-up pulls pb down while nb is near vss and
lets go once nb is up. With pd high, pb and the pair's sources are pulled to their rails, nb
is pulled to vss and the start-up is cut off.

nbf is nb through 10 Mohm and 15 pF (150 us, a corner of 1.1 kHz at typical). The resistor's
own noise is the reason for these values. Above the corner its density on nbf goes as
1/(R C^2), and with the former 2.5 Mohm and 1.2 pF it was the largest source of random
jitter (Random jitter estimate, section Attempts). A 100-fin nmos shorts the resistor while
fast or pd is high. At nb's own 10 uA the 15 pF would take several hundred nanoseconds to
charge, so while fast is high a charge boost adds eight more unit copies of pb into nb and
eight more nb diodes beside Nna. nb then sits at its normal level but charges the capacitor
nine times faster. The boost's gates are muxed onto pb and nb, or onto vdd and vss, with pass
gates, so no stacked node floats when it is off.

=====  ======  ==================================================================
Port   Dir     Function
=====  ======  ==================================================================
vdd    supply  0.7 V (0.665 V slow, 0.735 V fast)
vss    supply  ground
pd     in      high: power-down, nb to vss, pb to vdd, start-up off
fast   in      high: shorts the nbf resistor and boosts nb for bias settling
nb     out     nmos gate, 10 uA per nmos_lvt l=40n nfin=2
pb     out     pmos gate, 10 uA per pmos_lvt l=40n nfin=2
nbf    out     nb through 10 Mohm and 15 pF
=====  ======  ==================================================================

Measurement
-----------

``fabricpll.bias.measure_bias`` runs the cell alone with 2-fin copies on nb, nbf and pb, each
with its drain held at 0.35 V. The first run starts from the power-down operating point, pd
falls at 5 ns and fast at 200 ns. The second ramps the supply from zero in 10 ns with pd low
and every node at zero. The unit is the nb copy's current over the last 10 ns. The settling
time is the last instant at which the nbf copy lies more than 1 % from its level just before
fast falls, counted from pd falling (or from the end of the supply ramp). The overshoot is
the largest excess over that level once it has been reached, and the undershoot the largest
shortfall after the peak, which a ringing loop would show. A copy with no current at the end
raises an error, as does a current still moving at the end. The blocks bench prints every
figure as ``bias_*``.

Results
-------

Blocks bench (``signoff sim signoff/fabricpll.toml blocks --corner CORNER``) at the five
corners of the lock, and the same bench through ``make crossings`` (``signoff sim
benches/crossings.toml blocks --corner CORNER``) at the two pairings of passives against
transistors, schematic. The bias figures are printed first, so slow_cold and the two
pairings have them although the bench stops later in the band run (Oscillator and fine
tune, section Results).

===================  ======  =========  =======  ==========  ===========  ==========  =======  =======
Corner               rscale  Unit (uA)  Unit x   nbf settle  Power-on     Overshoot   Power    pd
                                        rscale   (ns)        settle (ns)  (%)         (uW)     (nA)
===================  ======  =========  =======  ==========  ===========  ==========  =======  =======
typical              1.0     9.92       9.92     34.6        31.8         0.0         34.9     2.6
slow                 1.2     8.23       9.88     105.4       102.4        0.0         27.3     82.7
fast                 0.8     12.04      9.63     33.1        30.3         33.8        45.1     0.2
slow_cold            1.2     8.54       10.25    98.5        95.8         0.0         27.8     0.1
fast_hot             0.8     11.88      9.51     40.1        37.3         0.0         39.8     138.7
slow_passives_low    0.8     11.47      9.17     72.4        69.5         0.0         37.5     84.5
fast_passives_high   1.2     7.22       8.66     72.6        69.8         172.1       28.5     0.2
===================  ======  =========  =======  ==========  ===========  ==========  =======  =======

The unit is the nb copy at the end of the release run, the settling times are those of the
nbf copy, and the power is the cell's supply current with its three copies. The undershoot
is 0.0 % in both starts at every corner.

The table is that of the cell with 2.5 Mohm, 1.2 pF and an 8-fin bypass. With the present
low-pass and its charge boost the bias measurement alone (``FABRICPLL_CORNER=CORNER python
-m fabricpll.bias``, schematic) gives the figures below. The unit and power are unchanged.
The nbf settling is slower, and at slow it uses 140 of the 256 ns of bias settle. The boost's
off devices add leakage in power-down at the hot corners. The blocks bench has since run at
typical only.

==========  =========  ==========  ===========  ==========  =======
Corner      Unit (uA)  nbf settle  Power-on     Overshoot   pd
                       (ns)        settle (ns)  (%)         (nA)
==========  =========  ==========  ===========  ==========  =======
typical     9.92       68.5        65.7         0.0         3.8
slow        8.24       139.6       136.4        0.0         128.5
fast        12.04      36.4        33.6         15.3        0.3
slow_cold   8.54       126.1       123.3        0.0         0.2
fast_hot    11.89      57.4        54.5         0.0         210.0
==========  =========  ==========  ===========  ==========  =======

Unit times rscale would read the typical unit everywhere if the unit went exactly as 1/R. It
stays within -4.1 and +3.3 % of typical over the five corners, where the previous cell's moved
from 0.78 to 1.24 times its typical value (below), so Icp times R and every I R threshold now
hold within a few percent. The unit is a gate voltage over R, so it still follows the
threshold, and the pairings show it most. At fast_passives_high the ff threshold and the low
current density (7.2 uA in one fin, below the zero-TC point) add, and unit times rscale is
12.7 % under typical. The overshoot at fast and fast_passives_high is the start-up kick, which
decays in about 10 ns with no undershoot. The supply current in power-down is leakage at
125 C. The bias measurement takes 12 to 20 s of CPU at each corner (bias_cpu_s).

The unit still follows the diode's threshold mismatch (15 mV sigma for one fin, 3.4 % of the
unit) and the pair's offset (7.5 mV sigma, 1.7 %). No mismatch run has been made.

Design failures met
-------------------

Unit proportional to absolute temperature over R
  The first cell was a weak-inversion beta multiplier, whose unit is n Ut ln 8 / R. At the
  three named corners the temperature and resistor terms nearly cancelled, so those runs
  looked clean, but at the crossings they added. Measured with the same bias measurement on
  that cell (``git show 5544186:cells/bias.sp`` through SIGNOFF_NETLIST, ``python -m
  fabricpll.bias``), the unit was 9.79, 9.69 and 10.11 uA at typical, slow and fast, and
  6.36 uA at slow_cold and 15.14 uA at fast_hot. The oscillator then left its range at both
  crossings, the window comparator's thresholds moved with I R, and Icp times R moved with the
  corner. The cell became the diode voltage over Rref described above.

Beta multiplier in strong inversion
  An earlier beta multiplier with 2 and 16 fins ran in strong inversion, where its current
  moves with the process far more than in weak inversion. Its core devices were widened to
  8 and 64 fins, which left the unit proportional to absolute temperature over R (above).

Resistor across the beta multiplier's diode
  A resistor across the core diode was tried to add a Vgs/R share to the unit. The cell then
  had a second stable state of a few microamperes, which the start-up does not detect, and
  it was not kept.

Three-fin reference diode
  The first cut of the new cell took the reference from a three-fin diode, as vtoi does. At
  3.3 uA a fin the diode sits below its zero-TC density, so the unit fell at 125 C by 6 to
  10 % against 1/R (bias measurement of that cut). The diode went to one fin, at its zero-TC
  density, and Rref from 34 to 44 kohm.

Slow bias settle
  With 1 pF at pb and one 5 uA tail, the amplifier slewed pb slowly and nb took about
  160 ns to settle at the slow corners. The degenerated pair and 0.15 pF cut the core's own
  settling to about 40 ns. The rest was the 2-fin filter bypass, which has only about 0.3 V of
  gate drive at slow and cold and charged the 1.2 pF in about 150 ns. At 8 fins it settles
  in about 100 ns at the slow corners, within the 256 ns of bias settle.
