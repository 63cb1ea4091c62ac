# fabricpll: quadrature fabric-clock PLL

fabricpll is a clock PLL for the network-on-chip of a switch ASIC. It locks to a
250 MHz reference and delivers four phases (I, Q, Ib, Qb) at 1.75, 2.0 or 2.25 GHz
to mesochronous router links that sample on quarter-cycle edges. It is designed on
the ASAP7 low-threshold FinFETs (nmos_lvt, pmos_lvt) at 0.7 V and is simulated in
ngspice. This is pre-layout IP: every circuit is a hand-written SPICE subcircuit.

The design turns on a direct-injection quadrature divider. A four-stage
pseudo-differential current-starved ring runs at twice the output frequency under a
4-bit band switch, and its 0 and 180 degree outputs inject the two stages of a ring
divide-by-2, whose own loop phase places its outputs 90 degrees apart. The divider's
tail current follows the band code, so each band stays inside its lock range.

```
 ref ──► buf ──► pfd ──► cp ──► lpf ──vctl──► vtoi ──itune──► vco (band b[3:0])
                  ▲ rst          │                             │ op (0°), on (180°)
                 buf             └──► wincmp ──hi, lo──► logic ◄── fb
                  ▲                                        │ b[3:0] s[1:0] preset fbsync rel byp pd fast
                  fb ◄── tspc ÷7/8/9 ◄── tap buffer ◄── I  ▼
                                         qdiv ÷2 (tail DAC follows b) ──► I Q Ib Qb
                                                           ──► release gate ──► qbuf ×4 ──► 20 fF each
```

The reference enters through an input buffer, and fb reaches the PFD through an
identical one, so the loop aligns the ref and fb pins.

| Ratio | s1 s0 | TSPC | Oscillator | Outputs |
|---|---|---|---|---|
| 14 | 0 0 | ÷7 | 3.5 GHz | 1.75 GHz |
| 16 | 0 1 | ÷8 | 4.0 GHz | 2.0 GHz |
| 18 | 1 0 | ÷9 | 4.5 GHz | 2.25 GHz |

## Registers

The logic (rtl/, doc/logic.rst) takes a control word with a write strobe and gives a
status word. A write that changes the ratio, band_hold, or the band while it is held
starts a new calibration: it clears the calibration failure, drops the outputs and
restarts the search. Bypass changes nothing else.

| Control bits | Name | Reset | Meaning |
|---|---|---|---|
| 1:0 | ratio | 01 | s1 s0; 11 acts as 10 |
| 5:2 | band | 8 | band used while band_hold is set |
| 6 | band_hold | 0 | hold the band, with no search and no drift step |
| 7 | bypass | 0 | drives byp |

| Status bits | Name | Meaning |
|---|---|---|
| 0 | locked | outputs released and no drift step settling |
| 1 | loss of lock | sticky, cleared by clear or reset |
| 2 | calibration failure | set until reset or a new calibration |
| 3 | drift reversal | sticky, cleared by clear or reset |
| 7:4 | band | the code on b3..b0 |
| 8 | drift step | outputs released while a drift step settles, for one hold-off (60 us) after it; locked is low meanwhile |

## Results

Every figure below comes from one run, CI's whole sign-off run of commit f9a1126 (`.ci/run`
on a clean clone, `signoff run signoff/fabricpll.toml`), and each names its bench. All are
from the schematic (the transistor cells simulated in ngspice at the named corner, with
0.15 fF of wire on every net and 20 fF on each output phase), except the settle rows, whose
oscillator and dividers are behavioural, fitted on transistors at the corner in the same
bench run, with every other block on transistors, and the rows marked (model), which come
from the phase-domain model fitted to the transistor runs of the same bench run
(doc/model.rst). The cold start is the logic's RTL in Icarus closed around that model. Jitter
is an estimate from simulated sensitivities and device noise, not a measured figure.

| Figure | typical | slow | fast | Limit | Bench |
|---|---|---|---|---|---|
| Bias unit (2-fin copy of nb) | 9.92 uA | 8.24 uA | 12.04 uA | | blocks |
| Oscillator, band 0 at vctl 0.22 V | 2.722 GHz | 2.722 GHz | 2.679 GHz | at most 3.5 | blocks |
| Oscillator, band 15 at vctl 0.48 V | 5.955 GHz | 5.633 GHz | 6.125 GHz | at least 4.5 | blocks |
| Smallest overlap of adjacent bands | 58.3 % | 55.0 % | 59.5 % | at least 30 % | blocks |
| Kvco over the 16 bands | 1.62 to 1.87 GHz/V | 1.35 to 1.64 GHz/V | 1.87 to 2.04 GHz/V | 1.12 to 2.24 (0.7 to 1.4 x 1.6) | blocks |
| Pump current, ratio 18 | 23.07 uA | 19.43 uA | 28.10 uA | | blocks |
| Pump up/down mismatch, vctl 0.22 to 0.48 V | 0.11 % | 0.34 % | 0.13 % | within 2 % | blocks |
| TSPC wrong divisions, I at 4.2 GHz | 0 | 0 | 0 | 0 | blocks |
| Divider supply, smallest rise from band to band | 10.11 uA | 8.53 uA | 12.11 uA | at least 0 | blocks |
| Window comparator, highest hi trip, both supply ends, seed 1 | 0.450 V | 0.469 V | 0.432 V | at most 0.48 V | blocks |
| The same, lowest lo trip | 0.268 V | 0.264 V | 0.268 V | at least 0.22 V | blocks |
| The same, smallest hysteresis | 17.5 mV | 16.4 mV | 16.6 mV | at least 0 | blocks |
| Divider lock margin beyond each band's span | 20 % (lower bound) | 20 % (lower bound) | 20 % (lower bound) | at least 0 | qdiv_lock |
| The same, wire loads doubled | 20 % (lower bound) | 20 % (lower bound) | 20 % (lower bound) | at least 0 | qdiv_lock |
| Divider margin at the pump's compliance ends | 17.72 % (lower bound) | 17.07 % (lower bound) | 17.58 % (lower bound) | at least 0 (stretch) | qdiv_lock |
| Oscillator running after pd falls, from the latched state | 30.83 ns | 94.05 ns | 39.10 ns | at most 256 ns | startup |
| Divider locked after pd falls, from the equal state | 17.32 ns | 27.63 ns | 9.12 ns | at most 256 ns | startup |
| I/Q error at the loaded outputs, worst of 20 seeds, 2.25 GHz (seed) | 73.0 deg (8) | 57.6 deg (12) | 77.5 deg (8) | at most 3 deg (open) | quadrature |
| Duty of any phase, lowest and highest over the seeds | 28.2 to 51.7 % | 31.8 to 51.1 % | 26.8 to 52.0 % | 47.5 to 52.5 % (low end open) | quadrature |
| The same two rows, wire loads doubled | 71.2 deg, 28.5 to 51.8 % | 57.6 deg, 31.5 to 51.2 % | 76.8 deg, 27.0 to 52.0 % | as above (open) | quadrature |
| Mismatch samples behind them | 20 | 20 | 20 | at least 20 | quadrature |
| Closed-loop bandwidth, every ratio and band (model) | 3.92 to 4.66 MHz | 3.23 to 3.95 MHz | 3.87 to 5.06 MHz | 2.5 to 6 MHz | blocks |
| Jitter-transfer peaking, worst (model) | 0.88 dB | 0.79 dB | 1.17 dB | at most 2 dB | blocks |
| Phase margin, worst (model) | 61.9 deg | 59.1 deg | 65.3 deg | | blocks |
| Reference spur at the outputs, ripple only (model) | -119.9 dBc | -119.5 dBc | -120.3 dBc | at most -35 dBc (stretch) | blocks |
| Cold start to released outputs within 20 ps and 100 ppm, worst ratio (model, RTL) | 4.04 us | 3.90 us | 3.42 us | at most 5 us | blocks |
| Random jitter in lock, worst ratio (14), estimate | 7.12 ps | 8.42 ps | 6.21 ps | at most 4 ps (open) | noise |
| Settling run, ratio 16, largest edge error over the last 16 cycles | 0.994 ps | 0.211 ps | 1.157 ps | at most 20 ps | settle |
| The same runs, oscillator frequency error | 3.13 ppm | 4.03 ppm | 2.22 ppm | at most 100 ppm | settle |
| Static phase, a held run started in the settled model's state (its drift over the window) | 2.271 ps (+0.10) | 0.802 ps (-0.21) | 1.703 ps (-0.01) | at most 3 ps (stretch) | settle |
| Model against the settling run, largest difference, share of the 100 ps step | 0.45 % | 3.98 % | 0.48 % | at most 20 % | settle |
| Count error in ten reference cycles, ratio 18 | 0 | 0 | 0 | 0 | cycles |
| Pump correction against edge error, ten cycles | 0.783 | 0.729 | 0.835 | 0.5 to 2 | cycles |
| Power in lock at 2.25 GHz | 2.73 mW | 2.22 mW | 3.50 mW | at most 20 mW | cycles |
| Whole loop, ratio 16, start against 4 GHz (`start_offset_ppm`) | -38.25 ppm | | | | loop |
| The same run, largest edge error over the last 16 cycles | 6.63 ps | | | at most 20 ps | loop |
| The same run, output frequency error | 43.1 ppm | | | at most 100 ppm | loop |
| The same run, mean edge error over its last 16 cycles, the step's tail (static phase unmeasured) | -6.14 ps | | | at most 3 ps (stretch, unmeasured) | loop |
| Model against the whole loop from the same start, largest difference | 1.90 % | | | at most 20 % | loop |
| Logic cases failed, none listed as a miss (model fitted at typical, no corner) | 0 of 26 | | | 0 | logic |
| Logic outputs unknown after reset (no corner) | 0 | | | 0 | logic |
| Smallest overlap of the four bands around ratio 14's (codes 2 to 5 at every corner) | 58.5 % | 55.2 % | 60.4 % | at least 30 % | band_check |
| The same four bands, smallest rise of the divider supply | 10.95 uA | 9.19 uA | 13.30 uA | at least 0 | band_check |
| Peaking at ratio 14 on band 3 (model) | 0.80 dB | 0.75 dB | 1.02 dB | at most 2 dB | band_check |
| Logic cases failed around the model with the plan's values (no corner) | 0 of 26 | | | 0 | logic_plan |

At the crossings the same run gives band 0 at 2.647 GHz and 3.145 GHz, band 15 at 5.551 and
6.713 GHz and an overlap of 57.2 and 55.7 % (slow_cold and fast_hot, blocks bench),
bandwidths of 3.74 to 4.45 and 3.92 to 4.96 MHz with a peaking of 0.82 and 1.16 dB (model),
window comparator trips of at most 0.454 and 0.448 V (hi) and at least 0.278 and 0.257 V
(lo) with 19.0 and 15.1 mV of hysteresis, all against the same limits, and a jitter estimate
of 8.15 and 6.61 ps (noise bench, ratio 14) against 4 ps. The divider margins are the
largest step the divider bench tries (20 % beyond each band's span) with every band still
locked, so the lock range's edge lies further out (doc/qdiv.rst). The settling runs start
from the lock value of vctl with the reference 100 ps ahead of fb and run 256 reference
cycles (1.03 us) at a largest step of 20 ps, none of which went again at 12 ps in that run
(doc/settle.rst). Their static phase is read in a second run of 30 cycles that starts in
the settled state of the model fitted in the same bench run (vctl and C1 from the model, fb
placed at the model's settled offset, no step), over its last 16 cycles, and only while the
line fitted to those cycles drifts by 0.3 ps or less. The model's settled offsets are 2.21,
2.46 and 1.69 ps. At slow the held run falls from 2.34 to about 0.75 ps over its first 22
cycles, so its window holds the end of that fall. The cycles bench ran typical and slow at 4 ps and fast at 2.75 ps, where
4 ps stops (doc/integration.rst, section Cycles bench figures).

The filter's C1 is 60 pF, down from the plan's 80 pF. With 80 pF the cold start took 5.07 us
at typical and 6.67 us at slow (blocks bench, CI run of commit b479ad5), because a target near
half a step off a band leaves a frequency tail after the release (doc/model.rst, section Cold
start). The whole-loop run starts from preset codes with the reference 100 ps ahead of fb,
with its bias settled and its start read over the same free-running window as its probe,
and runs 48 reference cycles (about 200 ns) at a 4 ps step. Its edge error stays within
20 ps from 76 ns on. The model, started from the run's own measured start (-38.25 ppm),
follows it within 1.90 % of the step. The mean edge error of -6.14 ps over the last 16
cycles is the 100 ps step's own undershoot (the model over the same window gives -6.42 ps and
+2.21 ps once settled), so the bench prints static phase as unmeasured; a settled run of the
whole deck would cost about as much CPU again (`signoff/pending`, static-phase). The earlier run
that started about 190 ppm fast and ended 17.5 ps off is described in doc/integration.rst,
section The loop run started 190 ppm fast.

The jitter rows read the noise bench (`benches/noise.py`, doc/noise.rst), which runs the
random jitter estimate in lock (slow high) at every ratio, from its own band search, pump, PFD
and filter runs and the linear model's transfers. Its largest sources at typical, ratio 14,
are the ring stages (4.96 ps), the band cells' 100 Mohm ramp resistors (2.94 ps), vtoi
(2.22 ps) and the nbr mirror (1.92 ps). The ring core (its sources, switches and latches)
draws 0.31 mA of the oscillator's 2.73 mA there, and its stages reach their 2 ps share at
1.90 mA of core current (2.47 mA at slow), read from the core's sources in the bench's ring
run. The oscillator's rework for these rows comes after
the quadrature bench; both rows stand in `signoff/pending` with their figures.

The quadrature rows read the quadrature bench (`benches/quadrature.py`, doc/quadrature.rst):
the transistor oscillator drives the divider through its own buffers, in lock with slow and rel
high, and each of 20 fixed seeds draws a threshold offset for every device of the oscillator,
divider, release gate and buffers, with vctl set for 4.5 GHz on the band the bench's own search
picks. Without offsets the quarters are within 0.19 degrees at 1.75 and 2.0 GHz, but 17 to 19
seeds of 20 exceed 3 degrees, and two seeds put ib about 70 degrees late. The divider's own
offsets set most of it. Three attempts on the divider are recorded and none is in the cells,
so iq_error and duty_low stand in `signoff/pending` at both wire loads. Every seed after the
first starts its main run from the first seed's main-run operating point, which spares the
gmin steps and moved no seed's quarters by more than 0.011 degrees at typical.

The logic (rtl/, doc/logic.rst) runs in Icarus through cocotb around the model fitted at typical
from the logic bench's own transistor runs (same CI run): 26 cases, none failed and none listed
as a miss, no unknown output after reset, and a cold start of 2.90 to 4.06 us over the three
ratios, 4.21 us with the target 0.55 of a step off a band.

The tuning curves of all 16 bands at typical (schematic, `make tuning`) are in
`doc/plots/tuning-curves.png`; they predate the present bias cell. The settling transient
at typical (settle bench, `make settle`) is in `doc/plots/settle-transient.png`, and the
phase noise by source in lock at typical (noise bench, `make phase-noise`, an estimate) in
`doc/plots/phase-noise.png`. The lock transient in `doc/plots/lock-transient.png` is the loop
bench's at typical in the CI run of commit 1ed645e; `make lock` makes it again.
The four output phases of the quadrature bench's worst seed at slow (seed 12, a signoff sim
run of commit 0bf763b that gave the same rows) are in `doc/plots/quadrature-phases.png`; `make quadrature-plot` makes it again.

Figures not yet met, and every part not yet built, are listed in `signoff/pending`,
which CI prints.

## Sign-off

The project needs the `signoff` command, which judges every figure against the
specification's locked rows (`signoff/fabricpll.limits.toml`, an unchanged copy of
the lock). Only a run whose last line reads SIGNOFF PASS is signed off. While rows
stand in `signoff/pending` the verdict is SIGNOFF OPEN.

## Set-up and commands

The machine needs ngspice, the ASAP7 kit under `$PDK_ROOT`, Python 3.11, Icarus Verilog,
yosys with read_slang and the `signoff` command. On a fresh machine two commands do all the set-up:

```
make lock   # the whole transistor loop at typical, its figures and doc/plots/lock-transient.png
make test   # the tests and the whole sign-off run, as CI makes them
```

Both create the Python environment in `.venv` (numpy, scipy, matplotlib, pytest, control,
cocotb) on
first use. `.ci/run` installs what it uses and calls `make test`.

The whole CI run of commit f9a1126 on a clean clone (`CI=true`, no HOME, nothing else on this
8-core machine) passed 1301 tests in 23 s, and `signoff run` stood passed or in
`signoff/pending` on every row: the spec phase took 1535 s, and the fault phase 392 s with all
five faults caught on their rows (the filter's zero resistor on peaking_lowest_ratio with 10.14
to 12.44 dB, the oscillator's band bits reversed on band_overlap_near_ratio14 with -206.6 to
-238.2 %, the divider's on divider_tail_step_near_ratio14 with -86.4 to -133.5 uA, the logic's
rising-edge sample on logic_plan with 5 failed cases, and the ring's kick left out on
vco_startup with 264 ns). The whole run took 1966 s, 33 minutes, against the 60 aimed at.
The benches' printed CPU adds up to 187 minutes in the spec phase. Each bench prints its CPU
seconds; in that run they were, against the budget a corner:

| Bench | Runs | CPU seconds a run | Budget | Minutes allowed |
|---|---|---|---|---|
| blocks | typical, slow, fast, slow_cold, fast_hot | 338, 316, 415, 396, 328 | 600 | 50 |
| qdiv_lock | typical, slow, fast, each at 1x and 2x wire | 344, 321, 388; 344, 319, 366 | 600 | 40 |
| quadrature | typical, slow, fast, each at 1x and 2x wire | 358, 326, 464; 356, 323, 376 | 600 | 50 |
| band_check | typical, slow, fast | 74, 68, 81 | 120 | 10 |
| settle | typical, slow, fast | 441, 418, 484 | 600 | 70 |
| cycles | typical, slow, fast | 271, 253, 356 | 600 | 70 |
| startup | typical, slow, fast | 98, 152, 149 | 240 | 15 |
| noise | typical, slow, fast, slow_cold, fast_hot | 204, 193, 226, 234, 185 | 720 | 25 |
| loop | typical | 913 | 1500 | 75 |
| logic | no corner | 314 | 480 | 40 |
| logic_plan | no corner | 45 | 60 | 10 |

The whole CI run of commit 3ef90b8, which changed only how the benches count their CPU and
text, printed the same figure on every row, caught the same five faults, and took 2351 s (spec
1893 s, faults 405 s), with 233 CPU minutes in the spec phase. Its benches printed 15 to 35 %
more CPU than above, and logic_plan printed 62 s against its 60 (`signoff/pending`,
cpu-budget); the largest others were quadrature 588 s at fast (600), settle 565 s (600),
blocks 491 s (600) and loop 1206 s (1500).

The same decks have printed up to 1.8 times more on a loaded machine: in the whole CI run of
commit e4562d1 the unchanged noise bench printed 444 to 575 s, and that run took 79 minutes
with the faults rerunning the whole blocks bench (doc/integration.rst, section CPU inside a
whole run). The minutes allowed are at least twice the largest CPU a bench has printed inside
a whole CI run. The spec phase is bound by the benches' summed CPU over the 8 cores, and the
fault phase by the startup bench's three corners, which the ring's kick fault reruns.

| Target | What it does |
|---|---|
| `make lock` | loop bench at typical: ratio 16, preset codes started on frequency, 100 ps start error, 48 reference cycles at a 4 ps step (about 200 ns, 20 to 23 CPU minutes) |
| `make test` | pytest, then `signoff run signoff/fabricpll.toml` |
| `make settle` | settle bench at typical and doc/plots/settle-transient.png (about 9 to 10 CPU minutes) |
| `make tuning` | oscillator tuning curves at typical, doc/plots/tuning-curves.png |
| `make phase-noise` | noise bench at typical and doc/plots/phase-noise.png, phase noise by source in lock at the worst ratio (about 4 CPU minutes) |
| `make crossings` | blocks, pump, startup and qdiv_lock at slow_cold, fast_hot and the two pairings of passives against transistors (`benches/crossings.toml`), outside CI; `make -j2 crossings` runs two at a time |
| `make buffers CORNER=slow` | release gate and phase buffers at one corner (`BUFFERS_FLAGS=--wire2x` or `--power-up`), outside CI, about 4 CPU minutes |
| `make buffer-mismatch CORNER=slow` | threshold mismatch of the release gate and buffers over 20 seeds (`MISMATCH_FLAGS=--wire2x`, `--sensitivity`, `--seeds`, `--max-step`), outside CI, about 6 CPU minutes |
| `make pump CORNER=typical` | pump bench (`benches/pump.py`): pump currents, PFD charge, preset and window comparator at one corner, outside CI, about 7 CPU minutes |
| `make band-ramp CORNER=typical` | the band cells with slow high at one corner: the operating-point pair at bands 15 and 5 and the current ramp of a code step, outside CI, about 15 CPU seconds |
| `make wincmp CORNER=typical` | window comparator trips and preset level at both supply ends with the blocks bench's seed (`WINCMP_FLAGS=--seed N` or `--sensitivity`), outside CI, under 2 CPU minutes |
| `make tspc CORNER=typical` | TSPC division check at one corner (`TSPC_FLAGS` passed on), outside CI, about 2 CPU minutes |
| `make quadrature-plot` | quadrature bench at slow, all 20 seeds, and doc/plots/quadrature-phases.png, the worst seed's four phases (about 15 CPU minutes) |
| `make wire-sweep` | quadrature, qdiv_lock and startup benches with every quadrature wire load at 1x to 4x (`WIRE_CORNERS`, `WIRE_MULTIPLES`, `WIRE_JOBS`), outside CI, writes doc/wire-sweep.csv with its misses and failed runs |
| `make tables` | gm/ID and inverter-delay tables from the kit, tables/*.csv |

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one subcircuit per block; `pll.sp` wires them and is included by the benches |
| `benches/` | the sign-off benches (blocks, band_check, qdiv_lock, quadrature, settle, startup, cycles, loop, noise, logic; logic_plan is logic.py with the plan's model), the buffers and pump benches run by make targets, and `crossings.toml`, the configuration of the crossing runs outside CI; `behavioural/` holds `settle_vco.sp`, the fitted oscillator and dividers of the settle bench, and the behavioural blocks used to close the loop first, which no row uses |
| `fabricpll/` | ngspice runner and measurements (edges, phase and frequency error, counts, charge, power), bias, band, pump, TSPC, divider, buffer and settling measurements, whole-loop decks |
| `scripts/` | the generator of the kit tables |
| `tables/` | gm/ID and delay tables swept from the kit (generated) |
| `tests/` | pytest tests; own inputs in `tests/cases/`, fault patches in `tests/faults/` |
| `doc/` | design notes per block with the failures met, the design review table and plots |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
