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

Every figure below comes from one run, CI's whole sign-off run of commit 6812d76 (`.ci/run`
on a clean clone, `signoff run signoff/fabricpll.toml`), and each names its bench. All are
from the schematic (the transistor cells simulated in ngspice at the named corner, with
0.15 fF of wire on every net and 20 fF on each output phase), except the settle rows, whose
oscillator and dividers are behavioural, fitted on transistors at the corner in the same
bench run, with every other block on transistors, and the rows marked (model), which come
from the phase-domain model fitted to the transistor runs of the same bench run
(doc/model.rst). The cold start is the logic's RTL in Icarus closed around that model.

| Figure | typical | slow | fast | Limit | Bench |
|---|---|---|---|---|---|
| Bias unit (2-fin copy of nb) | 9.92 uA | 8.24 uA | 12.04 uA | | blocks |
| Oscillator, band 0 at vctl 0.22 V | 2.697 GHz | 2.701 GHz | 2.655 GHz | at most 3.5 | blocks |
| Oscillator, band 15 at vctl 0.48 V | 5.915 GHz | 5.601 GHz | 6.075 GHz | at least 4.5 | blocks |
| Smallest overlap of adjacent bands | 58.6 % | 55.8 % | 60.6 % | at least 30 % | blocks |
| Kvco over the 16 bands | 1.64 to 1.87 GHz/V | 1.35 to 1.63 GHz/V | 1.83 to 2.03 GHz/V | 1.12 to 2.24 (0.7 to 1.4 x 1.6) | blocks |
| Pump current, ratio 18 | 23.07 uA | 19.43 uA | 28.10 uA | | blocks |
| Pump up/down mismatch, vctl 0.22 to 0.48 V | +0.12 % | +0.36 % | +0.13 % | within 2 % | blocks |
| TSPC wrong divisions, I at 4.2 GHz | 0 | 0 | 0 | 0 | blocks |
| Divider supply, smallest rise from band to band | 10.31 uA | 8.21 uA | 12.91 uA | at least 0 | blocks |
| Divider lock margin beyond each band's span | 20 % (lower bound) | 20 % (lower bound) | 20 % (lower bound) | at least 0 | qdiv_lock |
| The same, wire loads doubled | 20 % (lower bound) | 20 % (lower bound) | 20 % (lower bound) | at least 0 | qdiv_lock |
| Divider margin at the pump's compliance ends | 3 % | 3 % | 3 % | at least 0 (stretch) | qdiv_lock |
| Oscillator running after pd falls, from the latched state | 30.83 ns | 93.05 ns | 38.44 ns | at most 256 ns | startup |
| Divider locked after pd falls, from the equal state | 17.32 ns | 27.63 ns | 8.86 ns | at most 256 ns | startup |
| Closed-loop bandwidth, every ratio and band (model) | 3.61 to 4.58 MHz | 3.25 to 3.92 MHz | 4.49 to 4.91 MHz | 2.5 to 6 MHz | blocks |
| Jitter-transfer peaking, worst (model) | 0.92 dB | 0.79 dB | 1.06 dB | at most 2 dB | blocks |
| Phase margin, worst (model) | 62.1 deg | 59.2 deg | 65.5 deg | | blocks |
| Reference spur at the outputs, ripple only (model) | -119.8 dBc | -119.6 dBc | -120.1 dBc | at most -35 dBc (stretch) | blocks |
| Cold start to released outputs within 20 ps and 100 ppm, worst ratio (model, RTL) | 4.10 us | 4.67 us | 3.39 us | at most 5 us | blocks |
| Settling run, ratio 16, largest edge error over the last 16 cycles | 1.034 ps | 0.285 ps | 1.162 ps | at most 20 ps | settle |
| The same runs, oscillator frequency error | 3.22 ppm | 4.12 ppm | 2.30 ppm | at most 100 ppm | settle |
| The same runs, static phase | 0.931 ps | 0.121 ps | 1.101 ps | at most 3 ps (stretch) | settle |
| Model against the settling run, largest difference, share of the 100 ps step | 0.54 % | 4.06 % | 0.34 % | at most 20 % | settle |
| Count error in ten reference cycles, ratio 18 | 0 | 0 | 0 | 0 | cycles |
| Pump correction against edge error, ten cycles | 0.75 | 0.71 | 0.79 | 0.5 to 2 | cycles |
| Power in lock at 2.25 GHz | 2.73 mW | 2.22 mW | 3.50 mW | at most 20 mW | cycles |
| Whole loop, ratio 16, largest edge error over the last 16 cycles | 18.06 ps | | | at most 20 ps | loop |
| The same run, output frequency error | 21.7 ppm | | | at most 100 ppm | loop |
| The same run, static phase | 17.47 ps | | | at most 3 ps (stretch) | loop |
| Model against the whole loop, largest difference | 11.02 % | | | at most 20 % | loop |
| Logic cases failed, none listed as a miss (model fitted at typical, no corner) | 0 of 24 | | | 0 | logic |
| Logic outputs unknown after reset (no corner) | 0 | | | 0 | logic |

At the crossings the same run gives band 0 at 2.614 GHz and 3.126 GHz, band 15 at 5.498 and
6.685 GHz and an overlap of 57.4 and 55.7 % (slow_cold and fast_hot, blocks bench), and
bandwidths of 3.36 to 4.22 and 3.82 to 4.95 MHz with a peaking of 0.78 and 1.18 dB (model),
against the same limits. The divider margins are the largest step the divider bench tries (20 %)
with every band still locked, so the lock range's edge lies further out. The settling runs
start from the lock value of vctl with the reference 100 ps ahead of fb and run 1.03 us.

The filter's C1 is 60 pF, down from the plan's 80 pF. With 80 pF the cold start took 5.07 us
at typical and 6.67 us at slow (blocks bench, CI run of commit b479ad5), because a target near
half a step off a band leaves a frequency tail after the release (doc/model.rst, section Cold
start). The whole-loop run starts from preset codes with the reference 99.85 ps ahead of fb and
runs 48 reference cycles (about 200 ns). Its edge error stays within 20 ps from 64 ns on, but
it ends 17.5 ps off on the tail of an undershoot, against the 3 ps stretch row. With 80 pF the
same run gave 15.35 ps over the last 16 cycles (CI run of commit 9921d3c). That run started
about 190 ppm fast, because its probe read the ring while the start's offsets on the bias
amplifier and vtoi's reference decayed. Since commit 6df15ff the whole deck starts with
them trimmed, and the loop run reads its own start (`start_offset_ppm`) and gives it to the
model. At typical (`signoff sim`, loop bench, schematic) it started 2.21 ppm off and read
7.39 ps, 42.6 ppm, a static phase of 6.83 ps and a model error of 2.17 %. That static phase
is the 100 ps step's own undershoot, which the model puts at 8.42 ps over the same cycles
(doc/integration.rst, section Loop bench figures). The cycles bench runs its closed loop
at 2 ps at the fast corner, where a 3 ps run stopped at 20.5 ns with a time step too small
at the reference driver, and at 3 ps elsewhere. The rows still open (jitter, the quadrature bench
and the logic's flow) stand in `signoff/pending`, with their figures where they have one.

The jitter rows now read the noise bench (`benches/noise.py`, doc/noise.rst), which runs the
random jitter estimate in lock (slow high) at every ratio, from its own band search, pump, PFD
and filter runs and the linear model's transfers. Random jitter is an estimate from simulated
sensitivities and device noise, not a measured figure. Its `signoff sim` runs of commit 217e674
(schematic) give 7.06, 8.41 and 6.15 ps rms at typical, slow and fast and 8.19 and 6.62 ps at
slow_cold and fast_hot for the worst ratio (14, except 18 at fast), against the 4 ps rows, in
235 to 286 CPU seconds a corner. The largest sources are the ring stages (3.6 to 6.1 ps), the
band cells' 100 Mohm ramp resistors (2.1 to 4.1 ps), vtoi and the nbr mirror. The earlier
estimate outside CI held slow low and gave 17.83, 19.29 and 17.40 ps at typical, slow and fast
for the cells as first built, and 6.57, 8.04 and 5.44 ps at ratio 18 after three attempts on
its largest sources (doc/noise.rst, section Attempts). The bench has not yet run in a whole CI
run.

The logic (rtl/, doc/logic.rst) runs in Icarus through cocotb around the model fitted at typical
from the logic bench's own transistor runs (same CI run): 24 cases, none failed and none listed
as a miss, no unknown output after reset, and a cold start of 3.56 to 4.10 us over the three
ratios, 4.18 us with the target 0.55 of a step off a band.

The tuning curves of all 16 bands at typical (schematic, `make tuning`) are in
`doc/plots/tuning-curves.png`; they predate the present bias cell. The settling transient
at typical (settle bench, `make settle`) is in `doc/plots/settle-transient.png`, and the
phase noise by source in lock at typical (noise bench, `make phase-noise`, an estimate) in
`doc/plots/phase-noise.png`. The lock transient in `doc/plots/lock-transient.png` is the loop
bench's at typical on commit 6df15ff (`signoff sim`); `make lock` makes it again.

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
first use. `.ci/run` installs what it uses and calls `make test`. In the last whole CI run on a clean
clone (commit 6812d76, with `CI=true` and no HOME, the 8-core machine otherwise idle) the
spec phase took 4525 s (75 minutes) and passed or stood in `signoff/pending` on every row.
The benches' own printed CPU figures add up to about 500 minutes: qdiv_lock 6 runs of 21 to
23 minutes, blocks 5 of 17 to 18, cycles 3 of 23 to 27, settle 3 of 22 to 26, startup 3 of
20 to 23, loop 1 of 52 and logic 1 of 18. Each bench's minutes are at least twice its
largest CPU figure. In wall time against its limit the slowest corner ran: loop 57 of 120
minutes, qdiv_lock 23 of 100, cycles 30 of 70, settle 26 of 70, startup 23 of 50, blocks 18
of 60 and logic 18 of 40. That run still planted four faults, and signoff gives each fault
the cores divided by the number of faults, so its fault phase reran the blocks bench in two
rounds; it had not ended when these notes were written. The configuration now plants two
faults (the filter and the logic), whose reruns take one round of about 20 minutes, and the
two band-bit faults stand in `signoff/pending`.

| Target | What it does |
|---|---|
| `make lock` | loop bench at typical: ratio 16, preset codes started on frequency, 100 ps start error, 48 reference cycles (about 200 ns, 27 CPU minutes) |
| `make test` | pytest, then `signoff run signoff/fabricpll.toml` |
| `make settle` | settle bench at typical and doc/plots/settle-transient.png (about 18 CPU minutes) |
| `make tuning` | oscillator tuning curves at typical, doc/plots/tuning-curves.png |
| `make phase-noise` | noise bench at typical and doc/plots/phase-noise.png, phase noise by source in lock at the worst ratio (about 4 CPU minutes) |
| `make crossings` | blocks, pump, startup and qdiv_lock at slow_cold, fast_hot and the two pairings of passives against transistors (`benches/crossings.toml`), outside CI; `make -j2 crossings` runs two at a time |
| `make buffers CORNER=slow` | release gate and phase buffers at one corner (`BUFFERS_FLAGS=--wire2x` or `--power-up`), outside CI, about 4 CPU minutes |
| `make buffer-mismatch CORNER=slow` | threshold mismatch of the release gate and buffers over 20 seeds (`MISMATCH_FLAGS=--wire2x`, `--sensitivity`, `--seeds`, `--max-step`), outside CI, about 6 CPU minutes |
| `make pump CORNER=typical` | pump currents, PFD charge, preset and window comparator at one corner, outside CI, about 7 CPU minutes |
| `make band-ramp CORNER=typical` | the band cells with slow high at one corner: the operating-point pair at bands 15 and 5 and the current ramp of a code step, outside CI, about 15 CPU seconds |
| `make wincmp CORNER=typical` | window comparator trips and preset level at both supply ends with the blocks bench's seed (`WINCMP_FLAGS=--seed N` or `--sensitivity`), outside CI, under 2 CPU minutes |
| `make tspc CORNER=typical` | TSPC division check at one corner (`TSPC_FLAGS` passed on), outside CI, about 2 CPU minutes |
| `make tables` | gm/ID and inverter-delay tables from the kit, tables/*.csv |

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one subcircuit per block; `pll.sp` wires them and is included by the benches |
| `benches/` | the sign-off benches (blocks, qdiv_lock, settle, startup, cycles, loop, noise), the buffers and pump benches run by make targets, and `crossings.toml`, the configuration of the crossing runs outside CI; `behavioural/` holds `settle_vco.sp`, the fitted oscillator and dividers of the settle bench, and the behavioural blocks used to close the loop first, which no row uses |
| `fabricpll/` | ngspice runner and measurements (edges, phase and frequency error, counts, charge, power), bias, band, pump, TSPC, divider, buffer and settling measurements, whole-loop decks |
| `scripts/` | the generator of the kit tables |
| `tables/` | gm/ID and delay tables swept from the kit (generated) |
| `tests/` | pytest tests; own inputs in `tests/cases/`, fault patches in `tests/faults/` |
| `doc/` | design notes per block with the failures met, the design review table and plots |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
