Closing the loop block by block
===============================

We close the loop at ratio 16 on behavioural blocks first and then replace one block
at a time by its transistor cell, so that a loop that stops locking points at the last
block swapped. Every run here is a development run. None of them is used by a
signed-off row, because the behavioural blocks are ideal sources.

The deck
--------

``benches/behavioural/loop.py`` writes one deck that wires the blocks as the top level
does. Each block is instantiated either as its cell from ``cells/`` or as its behavioural
twin from ``benches/behavioural/`` (same ports, name with ``_beh``), so a swap changes one
instance line. The cells used in a run are copied into the deck and their hashes are kept
in ``result.json``.

Every run starts from the same state:

* ratio 16 (s1 s0 = 01), band 5, vctl and the filter's C1 node set by ``.ic`` to the lock
  value (0.375 V on the behavioural oscillator)
* reference 250 MHz, 20 ps edges, through 200 ohm
* TSPC held by fbsync for the first 2 ns, PFD held in reset until 1 ns before the first
  counted reference edge
* the reference placed 100 ps ahead of the feedback edge

The alignment needs the feedback timing, so each run is two transients. A short one
(14 ns) holds the PFD in reset and finds the first feedback edge after 6 ns. The loop run
then places the reference edge 100 ps ahead of it and releases the PFD 1 ns earlier.
Note that the deck holds the PFD with its own source on ``rst`` rather than with preset,
because preset would also start the filter's preset buffer.

The figures are measured with ``fabricpll.measure`` at vdd/2 on the PFD inputs (ref, fb)
and on the loaded I output:

* edge error: fb minus ref for each reference edge, positive when fb is late
* lock error: the largest edge error over the last 16 reference cycles
* frequency error of the I output against 2.0 GHz over the last 16 cycles
* settling: time from the first edge until the edge error stays within 20 ps

The behavioural blocks
----------------------

=============  ==========================================================================
Block          Behavioural model
=============  ==========================================================================
vco_beh        Phase integrator, f = 2.71 GHz + 0.25 GHz x band + 1.6 GHz/V x (vctl -
               0.35 V), with vctl read as the current vtoi_beh sinks from a header node
               held 0.25 V below vdd. Outputs are tanh(3 sin) shaped, about 30 ps edges
vtoi_beh       20 uA + 50 uA/V x (vctl - 0.35 V)
qdiv_beh       Two latches in a ring, one transparent while op is high and one while on
               is high
tspc_beh       Three toggle flip-flops in ripple (divide by 8 only)
pfd_beh        Two flip-flops with D high and a 30 ps RC in the reset path
cp_beh         18.4, 21 or 23.6 uA by s1 s0, limited softly near the rails
lpf_beh        The real R 8.5 kohm, C1 80 pF and C2 2.7 pF, with a behavioural preset
bias_beh       10 uA into the diode devices of the bias convention, nbf through an RC
release_beh    Gates each phase with rel, or passes ref with byp
qbuf_beh       Output stage with an 8 ps RC and 400 ohm
wincmp_beh     Thresholds at 0.46 and 0.24 V, no hysteresis
=============  ==========================================================================

The flip-flops and latches are analog track-and-hold stages made of B sources and small
capacitors. Two details matter, and both were found the hard way:

* The master and slave of a flip-flop, and the two latches of qdiv_beh, must never be
  transparent together. With both switching at vdd/2 the two qdiv latches raced through
  on the crossing of op and on, and the divider divided by 1 every few cycles. The
  master now tracks below 0.3 vdd and the slave (or the latch) above 0.7 vdd.
* The logic threshold must be soft (tanh over about 0.15 V). With a steep one every
  edge switched within one time step, and the edge error came out quantized to the
  2 ps step grid, much as XSPICE bridges do.

The oscillator's phase node must start at zero by ``.ic``. Its operating point is
otherwise set by the shunt resistance alone, and it came out near 4e9 V, which left
the phase with too little precision and the divider chain toggling at random.

Results
-------

Times are measured from the first counted reference edge. CPU is the ngspice process's
own time. Points are accepted time points per oscillator period (4 GHz) of the loop run,
with the step held to 2 ps at most. All figures are at the typical corner.

.. list-table::
   :header-rows: 1

   * - Run
     - Cells (rest behavioural)
     - Length
     - Settle to 20 ps
     - Error at 120 ns
     - Lock error, last 16
     - Frequency error, last 16
     - CPU (probe + loop)
     - Points per period
   * - beh_all
     - none
     - 360 ns
     - 84 ns
     - -0.3 ps
     - 6.2 ps (mean -5.7 ps)
     - -17 ppm
     - 5 + 135 s
     - 126
   * - a_pfd_cp_lpf
     - pfd, cp, lpf
     - 160 ns
     - 88 ns
     - 2.8 ps
     - see note
     - see note
     - 24 + 249 s
     - 126

The linear phase-domain model of the loop (Icp 21 uA, Kvco 1.6 GHz/V, N 16, the filter
above, continuous time) gives 83 ns to within 20 ps for the same 100 ps start, -0.2 ps at
120 ns and -6.1 ps at 360 ns, a 4.0 MHz bandwidth and 65 degrees of phase margin. The
behavioural loop (run beh_all, model blocks only) agrees within 1 ps over the whole run.

A 160 ns run ends while the error is still in its slow undershoot (about -8 ps at 160 ns
in the model), so its last 16 cycles start at 96 ns and hold part of the settling. Its
lock error and frequency error are not lock figures, and we compare such runs by the
edge error at fixed times instead.

With the transistor PFD, pump and filter (run a_pfd_cp_lpf) the response follows the
behavioural one with an offset of about +3 ps (fb late), which is the static phase
offset of the transistor PFD and pump.
