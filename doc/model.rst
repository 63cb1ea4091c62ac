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
``window``             the plan's 0.46 and 0.24 V, 21 mV hysteresis                no
``preset_vctl``        the plan's 0.35 V                                           no
``divider_range``      20 % beyond each band's compliance frequencies              no
``slow_tau``           100 Mohm times 0.1 pF at the corner's rscale and cscale     calculated
=====================  ==========================================================  ==============

The divider range is the lower bound that the qdiv_lock bench shows at every corner. A
qdiv_lock run costs about 30 CPU minutes, which the blocks bench can't afford. Note that
the band cell's ramp is 10 us at typical by the cell's values, ten times the plan's 1 us.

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
* A band change steps at once, or with ``slow`` the band cells ramp with ``slow_tau``.
* hi and lo compare vctl with ``window`` at the end of each cycle, each with its
  hysteresis.

``step_response`` starts the loop as the loop and settle benches start theirs: the band
and vctl preset, C1 at vctl, the PFD idle and the first fb edge a given time after the
first reference edge. The bench's vctl puts its own oscillator on ratio x 250 MHz, so the
model's band law is scaled by the small factor that puts it there too (``law_scale``, the
benches print it in ppm). The response is the fb edge nearest each reference edge.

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
       loop.cycle(timedomain.Controls(band=8, ratio=16, preset=True))
   cycle = loop.cycle(timedomain.Controls(band=8, ratio=16, fbsync=True))
   print(cycle.fb_edges, cycle.vctl, cycle.hi, cycle.lo)

``measure(folder, corner)`` runs the bands, pump, PFD and filter runs itself through
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` and returns the same kind of ``Fit``. A
missing or garbled folder raises ``ModelError`` with the reason. ``Fit.with_band_scale``
and ``Fit.with_divider_range`` give the variants the logic's bench needs.

Results
-------

Known-answer tests (``tests/test_model_*.py``) check the bandwidth, peaking and phase
margin of a second-order loop against their closed forms, a proportional loop's phase
step decaying by 1/(1 + a) a cycle, the static offset that mismatch and leakage leave,
and a band law through known points.
