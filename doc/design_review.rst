Design review
=============

The plan was reviewed before any circuit work by working concrete cases through
it, then fixed. The table keeps each finding, its severity, the fix (or why
there is none) and the bench or test that covers it now. Where the covering
part is not built yet, the test is named and stands in ``signoff/pending``.

The figures in the failing cases of both reviews are hand calculations on the
plan's values and its linear model. They were not simulated, and no bench
repeats them.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Pump current 50 uA, R 6.5 kohm, C1 25 pF: 6.4 MHz bandwidth at ratio 18 and 2.1 to 2.3 dB peaking at the fast corner, because Kvco grew with N
     - serious
     - Same fine-tune range in Hz in every band (Kvco 1.6 GHz/V), pump 18.4, 21 and 23.6 uA, R 8.5 kohm, C1 80 pF, C2 2.7 pF (C1 later 60 pF for R2-3)
     - Filter and pump values are in cells/lpf.sp and cells/cp.sp. The blocks bench prints Kvco for every band (``kvco_bNN_ghz_per_v``) and the pump current for every ratio (``cp_icp_rNN_ua``), and fits the linear model to them at its corner: ``bw_min_mhz``, ``bw_max_mhz`` and ``peaking_db`` over every ratio and every band that holds its frequency (rows bandwidth_low, bandwidth_high, peaking and their crossings rows). The filter fault lpf_low_zero_resistor (zero resistor a decade low) fails the same figure at ratio 14 on the band_check bench (row peaking_lowest_ratio)
   * - DR-2
     - Reference-current noise into the ring with no filter: 10 to 17 ps rms at ratio 18
     - serious
     - vco and vtoi take nbf, the bias through a low-pass of at most 100 kHz, shorted by fast during bias settle
     - nbf filter in cells/bias.sp. The noise bench (doc/noise.rst) runs the jitter estimate in lock at every ratio and corner and prints the bias source and the filter resistor apart (0.4 to 0.6 ps). The jitter rows stand in ``signoff/pending`` with its figures
   * - DR-3
     - Binary DAC with span proportional to frequency: 18 % overlap at the bottom band, end ratios at the window edges at slow and fast
     - serious
     - Span about 0.42 GHz, step 0.25 GHz, unary DAC, range set from the measured corner spread
     - blocks bench: ``vco_fmin_ghz``, ``vco_fmax_ghz``, ``band_overlap_pct`` at every corner (rows vco_low_edge, vco_high_edge, band_overlap)
   * - DR-4
     - Pump active during the band search, moving vctl by up to 0.25 V
     - serious
     - preset holds the PFD in reset, the preset buffer settles C1 within bias settle, fbsync realigns the TSPC
     - PFD reset and lpf preset buffer are built. The loop and cycles benches start from preset codes and vctl. Logic bench case pump_idle_during_search, around the model fitted at typical (``vctl_drift_mv``)
   * - DR-5
     - Divider drop-out beyond the span runs the loop away
     - serious
     - At least 3 % lock margin beyond each span and over the pump's compliance, model divider that drops out, search reading a falling count as too fast
     - qdiv_lock bench: ``margin_pct`` (row divider_lock), a measured step beyond each span, and ``compliance_margin_pct`` (stretch row divider_lock_compliance). Logic bench case divider_drops_out around the model fitted at typical, whose divider drops out beyond its range. The fit takes that range from the qdiv_lock bench's lower bound (20 % beyond the compliance ends), not from a run of its own
   * - DR-6
     - TSPC rated to 2.25 GHz while search trials put I at up to 4.2 GHz
     - serious
     - TSPC and tap buffer divide correctly with I at 4.2 GHz at every corner
     - blocks bench: ``tspc_wrong_divisions`` at 4.2 GHz, every corner
   * - DR-7
     - One count in 128 cycles tolerated, so a part 0.5 % short of band 15 locks and releases at the wrong frequency
     - serious
     - Zero count error in two windows, hi and lo low, no slip; calibration failure at a code end
     - Logic bench cases band15_short and band0_long at 0.5, 1.2 and 3 %, with the band laws of the model fitted at typical scaled (calibration failure, outputs never released)
   * - DR-8
     - Released band step of 0.7 span moved the outputs by 5 to 8 %
     - serious
     - Changing cell ramps through an RC while released; hold-off 2048 cycles, now 15000 (four gate time constants at the slow corners), with locked low and the drift-step status bit set for one hold-off after each step
     - Ramp built in cells/vco.sp and cells/qdiv.sp. Logic bench cases released_drift_step, drift_step_reversed, drift_step_down_then_up and drift_steps_back_to_back around the model fitted at typical, whose band cells ramp as the band ramp run measures them (``peak_frequency_ppm``, ``peak_phase_ps``), each checking the lock criterion in every cycle that reports locked after a step. The cell current's ramp is measured at every corner (doc/vco.rst); no released step has run on transistors (R2-2)
   * - DR-9
     - Hysteresis of 27 mV at 0.665 V from a ladder across vdd
     - moderate
     - Thresholds from the 1/R bias current into resistors, offset sigma at most 5 mV
     - cells/wincmp.sp. The blocks bench measures the trips and the preset level at 0.665 and 0.735 V with a fixed-seed threshold mismatch (rows window_hi_inside, window_lo_inside, window_hysteresis), and the fit takes them. The pairs' offset sigma is 4.4 to 4.5 mV, but the reference mirrors put the thresholds' sigma at 44 to 67 mV (sensitivity run at typical, pending)
   * - DR-10
     - 200 ps start needed 410 ns at slow, a whole-loop deck needs 40 CPU minutes for 360 ns
     - serious
     - vctl preset to its measured lock value with 100 ps phase error, whole loop at typical only, two-run form at every corner
     - loop bench (rows lock_typical, lock_typical_frequency) and cycles bench (cycles_count, cycles_correction, power) on transistors, and the settle bench at typical, slow and fast (lock_every_corner, lock_every_corner_frequency) with the oscillator and dividers behavioural
   * - DR-11
     - Up source and switch share 145 mV at 0.52 V, 0.665 V, 125 C
     - moderate
     - Matching within 2 % over the window and right sign to 0.18..0.52 V, l=40n sources
     - blocks bench: ``cp_mismatch_pct`` and ``cp_sign_ok`` at every corner
   * - DR-12
     - Plain successive approximation can end a full step off
     - moderate
     - Chosen code recounted over 128 cycles and moved by one if more than half a step off
     - Logic bench cases band_boundary_45, band_boundary_55 and band_boundary_75, with the band laws of the model fitted at typical scaled so that the target lies 0.45, 0.55 and 0.75 of a step above band 5

Findings of the second review
-----------------------------

A second reading of the plan against the specification gave five more cases. Each
was checked with the shortest run that shows it where its part exists; the others
carry their rule into the part's entry in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - The feedback Gray count is sampled on the reference edge that the PFD aligns with fb, so corner-dependent clock-tree delays decide whether a 64-cycle window reads 63, 64 or 65, and a healthy loop declares loss of lock
     - serious
     - Sample the Gray count on the reference's falling edge, half a period away from the aligned edges
     - Logic bench case feedback_jitter (fb 40 ps to both sides of the reference edge), and the logic fault logic_rising_edge_sample, which samples on the rising edge
   * - R2-2
     - A released drift step through a 1 us RC moves the frequency by about 0.27 % (limit 0.1 %) and the phase by about 1.1 ns, enough to change a 64-cycle count, so ordinary drift stops the outputs
     - serious
     - The changing band cell's current, not only its gate, ramps with at least 5 us at the fast corner; hold-off lengthened to suit; one released step simulated on transistors
     - The band cell's gate ramps through 100 Mohm and 0.1 pF. The band ramp run (``fabricpll.band_ramp``, in the blocks and logic benches' fits and ``make band-ramp``) measures the cell current: at the fast corner it rises from 10 to 90 % between 8.5 and 25.6 us after a step up, but falls between 0.12 and 1.98 us after a step down, and between 0.06 and 0.95 us at fast_hot. The hold-off is 15000 cycles. Still open for the step down and for a released step on transistors, listed in ``signoff/pending`` (drift-step)
   * - R2-3
     - Cold start at the slow corner: 528 cycles to close the loop plus a frequency-offset tail of 4.2 us from a half-step band error, about 6.3 us against 5 us
     - serious
     - Count for the frequency-offset tail in the cold-start budget, for example C1 near 52 pF and 32-cycle counts in the first two search steps, checked against the bandwidth and peaking rows
     - Row cold_start: the blocks bench runs the cold-start cases around the model it fits at its corner. With C1 at 80 pF a ratio whose target lay near half a step off a band took 5.07 us at typical and 6.67 us at slow, as this case predicts. C1 is now 60 pF (cells/lpf.sp); the 32-cycle counts were not needed. The whole-loop rows were rerun with it (doc/model.rst, section Cold start)
   * - R2-4
     - A quadrature bench that drives the divider from an ideal source has exactly complementary op and on for every seed, so it misses the oscillator's own mismatch (2 ps of skew uses over half the 3 degree limit at 2.25 GHz)
     - serious
     - The quadrature bench drives qdiv from the transistor vco, with mismatch on both, and sets vctl per seed for 4.5 GHz
     - Quadrature bench (``benches/quadrature.py``, doc/quadrature.rst), rows iq_error, duty_low, duty_high and mismatch_samples at typical, slow and fast and the same rows with every quadrature wire load doubled (iq_error_wire2x, duty_low_wire2x, duty_high_wire2x). The transistor oscillator with its own offsets drives the divider through its buffers, and vctl is set for each of the 20 seeds to give 4.5 GHz on the band the search picks. The oscillator's offsets alone give 0.28 and 0.32 degrees at slow (seeds 1 and 2), the divider's 4.67 and 5.29 degrees, so iq_error and duty_low stand in ``signoff/pending`` with their figures and the divider's attempts
   * - R2-5
     - Both even-stage rings can sit in the latched state with both sides equal and never start, which no planned run from preset or in-lock conditions shows
     - serious
     - Cross-coupling that breaks the latch. The oscillator's latch got its own sources, which left the equal state stable in a development run of that earlier cell (not repeated), so a small kick stack that conducts only while both sides agree was added. The divider's rail latch breaks its equal state
     - startup bench at every corner (rows vco_startup and qdiv_startup), from the latched state with pd falling and a fixed-seed mismatch

Findings of the review of the first loop
----------------------------------------

The first transistor loop was read as a designer would at a design review: every cell,
the decks that the benches build, and the runs. Each finding below names the case that
showed it, and the bench or test that now covers it. Figures of the covering runs are in
the block notes and the README.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-1
     - The bias unit was a weak-inversion beta multiplier, so its current rose with absolute temperature over R. At the named corners temperature and resistance cancelled, but at the crossings the unit was 6.4 and 16.8 uA, which put band 0 at 3.99 GHz at fast_hot and moved the window comparator's hi trip onto the lock point at fast
     - serious
     - A zero-TC nmos diode voltage forced across Rref by a small amplifier, so the unit goes as 1/R and holds over temperature. Start-up, power-down and the nbf filter kept (see Bias cell)
     - blocks bench at all five corners of the lock: ``bias_*`` figures, oscillator rows and the crossing rows vco_low_edge_crossings, vco_high_edge_crossings and band_overlap_crossings. tests/test_bias.py for the bias measurement
   * - RV-2
     - No cell loaded ref, pd, fast, preset, fbsync, rel, byp, slow, s0, s1 or b0..b3 with a wire, and vctl and itune carried two. ref was a net with no capacitance of its own behind 500 ohm, and the loop run stopped on it
     - serious
     - One wire load on every net of cells/pll.sp. ref enters through a qbuf input buffer, with a twin on fb, and the benches drive the pin from a two-inverter driver with 2 fF of routing, the same in the probe and the run
     - tests/test_loop.py (every net of the top level and every local net of every cell carries exactly one wire load); loop and cycles benches
   * - RV-3
     - The whole deck's operating point failed at fast, because stack nodes of the TSPC, PFD and release gate have no DC state while ref, fb and clk idle. No deck option served every corner. Simulator-only ties sat in qdiv.sp (four of 100 Mohm) and vco.sp (two of 1 Mohm)
     - serious
     - The whole deck starts with uic from an operating point of the analog cells alone and the logic's idle levels, with the start's offsets on vctl and the slow nodes taken off (see the loop method). The ties are removed. The whole-loop decks keep their 1 Tohm shunt on every node (0.13 fs of static phase). The band and pump decks, whose operating points at slow_cold need it, take 10 Gohm, which no deck with slow high may take: against a band cell's 100 Mohm ramp it pulls the gate 1 % low
     - cycles bench at typical, slow and fast (rows cycles_count, cycles_correction); loop bench at typical; tests/test_loop.py for the start's offsets
   * - RV-4
     - The divider bench held q and qb 0.665 V apart by .ic while stage 2's injection device shorted them, which gave -1e7 A at t = 0 at slow band 12. nb came from an ideal source, and margin_pct was capped at the largest step tried
     - serious
     - Only i and ib are pinned, floating decode nodes get a .nodeset, nb comes from the bias cell, and the bench steps out 0, 1, 3, 6, 10, 15 and 20 % beyond each band end until the divider drops. The margin printed is the last step held, and a lower bound when nothing drops
     - qdiv_lock bench at typical, slow and fast, both wire loads (rows divider_lock, divider_lock_wire2x); tests/test_qdiv_lock.py
   * - RV-5
     - cells/vco.sp was written by a script, with template comments beside its devices
     - moderate
     - The cell is hand-written as small subcircuits in the one file, instanced by hand, with a reason beside each size. The generator is gone and the vco fault patch applies to the cell itself
     - tests/test_loop.py wire-load test over every subcircuit; fault vco_reversed_band_bits (row band_overlap_near_ratio14 of the band_check bench)
   * - RV-6
     - spice.run passed a log cut off mid-transient with exit code 0; band figures and the divider's step check accepted a NaN; the TSPC check dropped a clock edge that coincided with an fb edge
     - serious
     - Every deck echoes an end-of-run marker as the last line of its control script and a log without it fails; a control-script syntax error fails too. NaN and short columns fail with a clear error. TSPC count windows are closed at their end
     - tests/test_spice.py, tests/test_bands.py, tests/test_qdiv_lock.py, tests/test_tspc_check.py
   * - RV-7
     - benches/dev/ held development scripts that no row ran
     - moderate
     - Removed. The release-gate and buffer checks are the ``make buffers`` target, their mismatch run is the first part of the quadrature bench (``make buffer-mismatch``)
     - tests/test_buffers.py and tests/test_quadrature.py
   * - RV-8
     - Figures in doc/ came from development runs in uncommitted folders
     - moderate
     - Every figure now names the bench or make target that gives it, or was removed with a sentence saying what was not repeated. Hand calculations of the plan are said to be calculations
     - the block notes; figures of the whole CI run are in the README
   * - RV-9
     - A clean-clone CI run timed out the cycles bench (four 20 ns probes), the startup bench and qdiv_lock, so rows met in the landing run had no value
     - serious
     - One probe per whole-deck run, a loop run of about 200 ns, and every bench's minutes at least twice its CPU measured in a whole CI run. The divider fault is aimed at the blocks bench through the new row divider_tail_step instead of the divider's lock range. The README gives the whole run's wall time and CPU minutes
     - .ci/run; the README's table of bench minutes
   * - RV-10
     - Power in lock is 2.0 mW for the whole PLL. A first-order ring estimate (FOM -150 dBc/Hz, 4 MHz bandwidth) gives about 3 to 4 ps rms at 1 to 2 mW in the ring, against the 4 ps row and the plan's 2.0 ps share
     - serious
     - The ring's phase noise is measured first in the model work, and if its share exceeds 2 ps the ring's current rises (the plan allows 2.5 mW for vco and vtoi)
     - noise bench (rows jitter and jitter_crossings, pending): the ring stages give 3.6 to 6.1 ps in lock, and their 2 ps share needs 12 to 21 mA of vco and vtoi current (doc/noise.rst, section Findings)

Findings of the review of the corners, the model and the logic
--------------------------------------------------------------

The design with its corners, model and logic was read again at a design review: cells, decks,
the model's code, the RTL and the cases, with a clean-clone CI run and short operating-point
runs of the cells. Each finding keeps the case that showed it. The figures in the last column
name their runs, and the README gives those of the whole CI run.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C-1
     - The whole-loop run took vctl from a probe that read the ring while the bias amplifier's output and vtoi's reference still recovered from the start, so the loop started about 190 ppm fast while the model started on frequency. The start's tail left 17.5 ps of "static phase" and an 11.02 % model error (CI run of commit 6812d76)
     - serious
     - pb and vtoi's reference are trimmed at the start like the slow nodes, the probe and the loop run read the free-running frequency over the same window (2 to 7.5 ns) of the same deck and driver, and the loop run prints its measured start (``start_offset_ppm``) and hands it to the model
     - loop bench (row model_agreement): -38.25 ppm start, model error 1.90 %, lock error 6.63 ps, static phase 6.14 ps (whole CI run of commit 1ed645e at a 4 ps step; 2.21 ppm, 2.17 %, 7.39 ps and 6.83 ps on commit 6df15ff at 3 ps). The static phase is the 100 ps step's own undershoot, which the model puts at 6.50 ps over the same cycles, so the stretch row stays unmet (``signoff/pending``, static-phase). The cycles bench prints its start too. tests/test_loop.py and tests/test_model_timedomain.py for the offset
   * - C-2
     - Every noise deck held slow low, where in lock slow is high and the band cells' 100 Mohm ramp resistors give about 3.9 ps. Lock points were set by hand, the loop transfer was a stand-in with C1 at 80 pF, and no CI run printed the jitter rows
     - serious
     - The noise bench: in lock with slow high, every ratio, at the band and vctl of its own search, with the linear model's transfers from its own pump, PFD and filter runs, at every corner of the jitter rows
     - noise bench (rows jitter and jitter_crossings, pending with their figures): 7.12, 8.42 and 6.21 ps at typical, slow and fast and 8.15 and 6.61 ps at slow_cold and fast_hot for the worst ratio (14), an estimate from simulated sensitivities and device noise (signoff run --only spec on a clean clone of commit ee4e103). The ring stages and the band cells' ramp resistors lead. The oscillator's rework for the row comes later
   * - C-3
     - The divider bench printed its largest step (20 %) as the margin at every corner, with steps of 10 input cycles against a beat of about 50 ns near an edge, slow low and an ideal drive
     - serious
     - The divider runs in lock (slow high, its tail settled at the band's code) behind two copies of the oscillator's output buffer, loaded as in the PLL. Each side is swept out to 20 % and held, judged on its phase, and a side that drops gets long steps whose beats place the edge by Adler's relation
     - qdiv_lock bench (rows divider_lock, divider_lock_wire2x, stretch row divider_lock_compliance): no band end dropped at any corner or wire load, so the bench prints the 20 % as a bound and says so (``margin_is_bound``), and every band stays listed in ``signoff/pending`` (divider-edge). Design runs found band 0's upper edge at 67.1 GHz at typical and no lower edge down to 3.20 GHz, where its sweep stopped, because the injected divider works as a master-slave toggle (Quadrature divider, section Where the edges lie)
   * - C-4
     - Raising slow at release dropped every enabled band cell's gate through leakage across its 100 Mohm resistor, a frequency ramp over 10 us just after the outputs were released, which neither the model nor the logic bench held
     - moderate
     - slow rises on the edge where preset falls, so the loop acquires in the state it holds. The pair of operating points (slow low, slow high) is measured, and the model carries the step it gives
     - make band-ramp and the band ramp runs of the blocks and logic benches: 0.144 mV of gate drop and 482 ppm of ring current at band 5, typical, and 0.153 to 0.157 mV at fast_hot (commit 3467af2, no shunt). In the model the step moves fb by at most 1.1 ps. The logic bench checks that slow is high exactly while preset is low
   * - C-5
     - A released drift step moved the outputs 288 ppm and 118 ps while locked stayed set, judged against 1000 ppm. The hold-off of 2048 cycles was shorter than the 10 us band ramp, and the reversal case ran only up then down
     - moderate
     - Hold-off of 15000 cycles (60 us, four gate constants at slow_cold). A drift step drops locked for one hold-off and sets status bit 8 while the outputs run; locked then holds the lock criterion (20 ps, 100 ppm). Cases for a step down then up and for two steps back to back
     - logic bench (row logic_bench): 26 cases, none failed. Once locked returns the error stays within 2.31 ps (signoff sim at typical, commit 3467af2). The band cell's current falls within 0.12 to 1.98 us after a step down at the fast corner against the second review's 5 us (R2-2), which stays open in ``signoff/pending`` (drift-step)
   * - C-6
     - The 1 Tohm deck shunt carried 17 % of the band gates' leakage drop, 10 Gohm carried 0.4 mV of nbf's 1.4 mV, and qdiv's decode stack nodes had no DC path
     - moderate
     - qdiv's decode and tail switches and the release gate's request gates became pass-gate muxes and single switches, so every node is driven. The decks run without a shunt at all five corners, except three that state the shunt's measured share beside it: the window comparator decks, among them the whole-loop start's sweep of the comparator alone, and the divider's fixed-input design deck (1 Tohm, under 1 uV on any node) and the operating point of the startup bench's power-down state (10 Gohm, in that operating point only)
     - tests/test_shunt.py (every deck kind with its shunt or none), Whole-loop decks, section Operating points and shunts
   * - C-7
     - qdiv_lock spent 52 CPU minutes on a figure that was its own ceiling, the loop bench 20 on a run whose tail came from its start, and two of the four circuit faults stood out of CI
     - serious
     - A CPU budget for every bench at one corner inside a whole CI run, and five faults in CI: the filter's zero resistor (peaking), both band-bit faults (band_overlap, divider_tail_step), the ring's kick left out (vco_startup) and the logic's rising-edge sample (logic_bench)
     - signoff/fabricpll.toml; the README's table of bench CPU and the whole run's wall time. In the CI run of commit 1ed645e all five faults were caught; the run took 3302 s (55 minutes) with development runs sharing the machine, qdiv_lock (550 to 659 CPU seconds) and the cycles bench at fast (611 s) passed their 10 minutes, and every other bench kept its budget. qdiv_lock's lock runs and the cycles bench at fast have since taken larger steps
   * - C-8
     - Every oscillator current copies the 1/R unit, so the pairings of passives against transistors move the whole band plan: band 0 at 3.686 GHz at ss with passives 20 % low and band 15 at 3.948 GHz at ff with passives 20 % high
     - serious for yield
     - A band plan of about 2.55 to 6.75 GHz at typical in geometric steps of about 6.7 %, with the oscillator's rework for jitter
     - not built; ``signoff/pending`` (crossings)

Findings of the review of the quadrature path, the noise estimate and the sign-off's cost
----------------------------------------------------------------------------------------

The design was read again once the rows that measure the locked circuit and the quadrature
bench had landed: the divider, release gate and buffers with the bench's own decks at typical,
the noise bench's ring, stage and header runs, short divider decks driven through the
oscillator's buffer, and copies of the CI decks, beside a clean-clone CI run of commit 0fb09d0.
The plan was then changed and read again by a second reviewer (cases E-1 to E-5). The divider's
rework is not made yet, so the cases that it fixes name the rows that will judge it and stand
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D-1
     - With both injection devices off the divider rings at 10.78 GHz at its outputs (band 10, typical), so the injection forces each stage's state and the spacing of op and on sets the quadrature: 2 ps more high time on op moves I to Q from 90.00 to 91.62 degrees. The lock range the qdiv_lock bench guards limits nothing
     - serious
     - An injection-locked ring whose free-running frequency follows half the oscillator's, with weak injection and a ring's waveform. qdiv_lock prints the free-running frequency and both measured lock edges, the quadrature bench the I/Q change per ps of op's high time
     - not made; qdiv_lock (rows divider_lock, divider_lock_wire2x, with the bound listed as divider-edge) and quadrature (iq_error, duty rows) in ``signoff/pending``
   * - D-2
     - A shorted stage's outputs sit on a plateau 37 to 45 mV from the release gate's single-ended threshold. Seed 12 drops stage 1's plateau under it and puts ib 64 degrees late with a 28 % duty, while the divider read at its own crossings gives 1.6 to 2.2 degrees and 49.95 %
     - serious
     - A receiver per stage that switches at the crossing of its two inputs (offset at most 2 mV sigma, at most 0.03 ps/mV against common mode) ahead of the release gate, and a sensitivity table of degrees per device sigma before the seeds
     - not made; quadrature bench rows iq_error, duty_low and their wire2x rows in ``signoff/pending`` (73.0, 57.6 and 77.5 degrees at typical, slow and fast)
   * - D-3
     - The noise bench scaled the whole oscillator and vtoi supply (16.2 mA at typical, ratio 14) for the ring's 2 ps share, but the ring core draws 0.29 mA of 2.725 mA. The note left out the header diode (1.93 ps) and the base device (1.87 ps) and named a deck shunt the code no longer has
     - moderate
     - The current for the ring's share scales the ring core alone, and the note names every device group of the header
     - noise bench, its printed ring-core current and the current its 2 ps share asks for (Random jitter estimate). The jitter rows stay in ``signoff/pending`` until the oscillator's rework
   * - D-4
     - Both benches read static phase over a window in which the 100 ps step has not settled: the model gives -6.42 ps over the loop bench's window (the bench printed -6.50 ps) and +2.21 ps settled
     - moderate
     - Static phase is judged in a run that starts settled, or printed as unmeasured
     - loop bench prints its last cycles' mean error as ``mean_error_ps`` and static phase as unmeasured (stretch row static_phase_error, ``signoff/pending`` static-phase); the settle bench judges row static_phase_error_every_corner in a held run of 30 cycles started in the settled model's state, printed only with at most 0.3 ps of drift: 2.27, 0.80 and 1.70 ps at typical, slow and fast (signoff sim, commit 81c0dc5, Settling run at every corner)
   * - D-5
     - The filter fault and both band-bit faults reran the whole blocks bench at three corners on one core each, and the logic fault 18 transistor runs for a slip in the RTL: 101 minutes of CI on a loaded machine
     - serious for CI
     - Short rows with the same figures and limits for the faults to name: band_check (ratio 14's band searched, its four adjacent codes at 0.22, 0.35 and 0.48 V, pump, PFD, filter and the model at ratio 14) and logic_plan (the logic's cases around the plan's model). The quadrature bench's later seeds start their main runs from the first seed's operating point
     - rows band_overlap_near_ratio14, divider_tail_step_near_ratio14, peaking_lowest_ratio and logic_plan; faults vco_reversed_band_bits, qdiv_reversed_band_bits, lpf_low_zero_resistor and logic_rising_edge_sample name them. On patched copies at typical (signoff sim of band_check and logic_plan, commit fe10dfc) they read -220.1 % of overlap, -108.3 uA of tail step, 10.92 dB of peaking and 5 failed cases, against 58.5 %, +10.95 uA, 0.80 dB and none unpatched
   * - E-1
     - A free-running tolerance of 15 % needs an injection ratio of about 0.66 for two stages, the strong injection that makes the plateau. At slow, band 15, vctl 0.40 V a divider 15 % slow is unlocked
     - serious
     - The divider's stages copy the oscillator's delay cell at a quarter of its current, mirrored from itune and nbr, so the free-running frequency tracks within 3 %, and K about 0.3 gives about 10 % of range
     - not made; qdiv_lock's printed free-running frequency and edges
   * - E-2
     - The I/Q budget did not close: 5 mV of receiver offset is 0.81 to 1.35 degrees a quarter at a ring's slope, and 2 % stage mismatch about 0.9 degrees, 3.7 to 5.7 degrees at 3.5 sigma
     - serious
     - Receiver offset at most 2 mV sigma, stage delays matched to 1 % sigma, at least 0.4 V of differential swing at slow
     - not made; the sensitivity table and the quadrature bench's 20 seeds
   * - E-3
     - An injection-locked divider settles over 5.3 to 12 ns from 90 degrees, so main runs judged from 0.3 ns would read the settling and runs long enough would cost 2 to 6.5 more CPU hours
     - serious for CI
     - Each seed starts by .ic from the nominal run's settled state at one phase of op, is judged once two cycles agree within 0.05 degrees, and the bench prints the time constant
     - not made; quadrature bench
   * - E-4
     - On the geometric band plan band 3 no longer holds ratio 14, so a fault bench on bands 0 to 3 would measure the wrong codes
     - serious
     - band_check searches for ratio 14's band and measures the four adjacent codes around it, one below and two above, kept inside 0 to 15
     - band_check bench, tests/test_band_check.py (the plan's bands and bit-reversed codes)
   * - E-5
     - A tap on I alone loads I by 0.5 fF more than the others once receivers drive the phases, about 1.9 degrees of systematic error for 2-fin receiver outputs
     - serious
     - One identical tap load on each receiver output, nothing on the divider's nodes but the receivers, and the nominal run's systematic quarter error printed
     - not made; quadrature bench
