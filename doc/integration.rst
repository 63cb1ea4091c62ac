Whole-loop decks
================

The loop and cycles benches run the whole PLL on transistors from ``cells/pll.sp``.
``fabricpll.loop`` builds both decks. The band and the vctl preset come from the
bench's own oscillator runs at the corner: ``fabricpll.bands`` measures every band
at 0.22, 0.35 and 0.48 V, the search's band is taken for the ratio's target, and
up to five runs of bias, vtoi, vco and the divider at a fixed vctl refine the preset
by secant steps until the oscillator is within 20 ppm of ratio x 250 MHz.

Each bench then makes two transients of the same deck. In the probe run the
reference is held low, the TSPC is held in reset by fbsync for the first 6 ns and
the release gate opens at 0.5 ns. The probe finds the first fb rising edge after the
reset is released. The loop run is the same deck with the reference's first edge
placed the start offset ahead of that fb edge (100 ps for the loop bench, 20 ps for
the cycles bench). The two runs are identical until that edge, so the start offset
is exact to within the edge's interpolation.

The starting state is set by ``.ic`` without ``uic``: vctl and C1's node at the
preset, the oscillator's ring nodes on one side of its latch, the release gate's
flip-flops cleared, the PFD's flip-flops cleared and the window comparator's outputs
low. ngspice holds these nodes during the operating point and frees them at the
first time step. The reference enters through 500 ohm with 20 ps edges, every output
phase drives 20 fF and pd, fast and preset are low, slow is high.

Failures met
------------

Operating point of the whole deck
  With only vctl and the ring nodes set, the operating point failed (gmin stepping,
  source stepping and the transient ramp all gave up, with every node at nan). Taking
  blocks out one at a time showed that the release gate alone breaks it while rel is
  high, and that the PFD and the window comparator together break it even then. Their
  latches have no preferred state at DC. The deck now starts with rel low and the
  release flip-flops cleared, raises rel at 0.5 ns, and pins the PFD and comparator
  outputs. The divider's outputs then start the release gate, as they do in a real
  start. The transient ramp that ngspice tries last (optran) converged once, but
  with vctl pumped 90 mV away from its preset, because ``.ic`` does not hold nodes
  during that ramp, so it is not used.

Time step on the reference node
  With the first start state (release gate open from the start) and a 5 ps maximum
  step the run stopped at 0.38 ns with "Timestep too small" and trouble at node ref,
  and with 2 ps it ran through at about 112 accepted points per oscillator period. With
  the present start state, probe runs at ratio 18 ran through with 3 and 4 ps (5355 and
  4020 points for 16 ns, 140 and 123 CPU seconds). Both benches use 4 ps, about 56
  points per period at 4.5 GHz.

Power-up fb edge latched the PFD
  The first cycles run started 20 ps off but ended 360 ps off, with one reference
  cycle counting 17 oscillator cycles. Its probe showed an fb edge 0.74 ns after the
  start, although fbsync held the TSPC in reset. The synchronised reset reaches the
  TSPC's output flip-flop only after six clk edges, so the counter's power-up state
  made one fb edge, and the PFD held dn high until the first reference edge 7 ns later,
  pulling vctl down by 36 mV. The TSPC's fb driver now gates fb with rst, so fb is low
  as long as rst is high (see the TSPC note).

Tighter tolerance for the charge
  The cycles bench first ran with reltol 1e-4, because the net pump charge over ten
  cycles is a few femtocoulombs on 83 pF. Its operating point then failed in the loop
  run (the probe, at the default tolerance, had passed). The bench runs at the
  default tolerance, and the charge is read from the two capacitor voltages averaged
  over 20 ps at each end of the window.

Open: the loop run stops at 210 ns
  The loop bench at typical, ratio 16, with the 4 ps step stopped at 209.9 ns with
  "Timestep too small" and trouble at node ref, on the 50th falling edge of the
  reference. The release gate's bypass flip-flops are clocked on that edge and the PFD
  sees it only as an input. The earlier stop at 0.38 ns with a 5 ps step was also at
  node ref. Not mended yet. The candidates are the reference input's node, which has
  only gate capacitance behind the 500 ohm source, and the release gate's ref-clocked
  flip-flops. The cycles bench runs the same deck through its ten cycles at typical
  and slow without this stop.
