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

## Results

Every figure below comes from the schematic: the transistor cells simulated in ngspice at
the named corner, with 0.15 fF of wire on every net and 20 fF on each output phase. All
come from one run, CI's whole sign-off run (`.ci/run` on a clean clone, `signoff run
signoff/fabricpll.toml`), and each names its bench. No figure here comes from a model:
the phase-domain model is not built yet.

| Figure | typical | slow | fast | Limit | Bench |
|---|---|---|---|---|---|
| Oscillator, band 0 at vctl 0.22 V | 2.711 GHz | 3.206 GHz | 2.267 GHz | at most 3.5 | blocks |
| Oscillator, band 15 at vctl 0.48 V | 5.931 GHz | 6.291 GHz | 5.348 GHz | at least 4.5 | blocks |
| Smallest overlap of adjacent bands | 57.3 % | 50.0 % | 63.8 % | at least 30 % | blocks |
| Kvco over the 16 bands | 1.62 to 1.85 GHz/V | 1.27 to 1.61 GHz/V | 1.84 to 1.99 GHz/V | 1.12 to 2.24 (0.7 to 1.4 x 1.6) | blocks |
| Pump current, ratio 18 | 22.77 uA | 22.67 uA | 23.73 uA | | blocks |
| Pump up/down mismatch, vctl 0.22 to 0.48 V | +0.11 % | -0.41 % | +0.13 % | within 2 % | blocks |
| TSPC wrong divisions, I at 4.2 GHz | 0 | 0 | 0 | 0 | blocks |
| Divider lock margin beyond each band's span | 3 % | no figure | 3 % | at least 0 | qdiv_lock |
| The same, wire loads doubled | 3 % | no figure | 3 % | at least 0 | qdiv_lock |
| Divider margin at the pump's compliance ends | 3 % | no figure | 3 % | at least 0 (stretch) | qdiv_lock |
| Oscillator running after pd falls, from the latched state | 62.4 ns | 131.1 ns | 33.5 ns | at most 256 ns | startup |
| Divider locked after pd falls, from the equal state | 17.0 ns | 17.4 ns | 11.4 ns | at most 256 ns | startup |
| Count error in ten reference cycles, ratio 18 | 0 | 0 | no figure | 0 | cycles |
| Pump correction against edge error, ten cycles | 0.80 | 0.72 | no figure | 0.5 to 2 | cycles |
| Power in lock at 2.25 GHz | 2.02 mW | | | at most 20 mW | cycles |
| Whole loop, ratio 16, largest edge error over the last 16 cycles | 2.54 ps | | | at most 20 ps | loop |
| The same run, output frequency error | 37.7 ppm | | | at most 100 ppm | loop |
| The same run, static phase | 0.98 ps | | | at most 3 ps (stretch) | loop |

The whole-loop run starts from preset codes with the reference 100.1 ps ahead of fb and
runs 48 reference cycles. Its edge error stays within 20 ps from 84 ns on. The two
margins by 3 % are the largest step the divider bench tries, not the edge of the lock
range.

At the two crossings the blocks bench has no figure. At fast_hot (ff, 0.665 V, 125 C)
band 0 runs at 3.99 GHz at vctl 0.22 V, above the 3.5 GHz limit, so no band reaches
3.5 GHz and the bench stops. At slow_cold the operating point of the band run fails on
two bands, and band 15 reaches only 4.46 GHz at 0.48 V in a `signoff sim` run of the same
bench. The bias current still rises with absolute temperature, and the resistor-referenced
bias of the architecture is the repair. The divider's slow-corner runs stop with
"Timestep too small" at band 12, and the whole deck's operating point fails at the fast
corner, so those cells have no figure either. All of these stand in `signoff/pending`,
as does every row of the model, the logic, the settle and the quadrature benches, which
are not built yet.

The tuning curves of all 16 bands at typical (schematic, `make tuning`) are in
`doc/plots/tuning-curves.png`. The lock transient of the loop bench at typical
(schematic, the `signoff sim` run of the loop bench with the code of this commit; `make
lock` makes it again) is in `doc/plots/lock-transient.png`.

Figures not yet met, and every part not yet built, are listed in `signoff/pending`,
which CI prints.

## Sign-off

The project needs the `signoff` command, which judges every figure against the
specification's locked rows (`signoff/fabricpll.limits.toml`, an unchanged copy of
the lock). Only a run whose last line reads SIGNOFF PASS is signed off. While rows
stand in `signoff/pending` the verdict is SIGNOFF OPEN.

## Set-up and commands

The machine needs ngspice, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 and the
`signoff` command. On a fresh machine two commands do all the set-up:

```
make lock   # the whole transistor loop at typical, its figures and doc/plots/lock-transient.png
make test   # the tests and the whole sign-off run, as CI makes them
```

Both create the Python environment in `.venv` (numpy, scipy, matplotlib, pytest) on
first use. `.ci/run` installs what it uses and calls `make test`. The last whole CI run
on a clean clone (with `CI=true` and an empty HOME) took 3791 s (63 minutes) of wall time
on an 8-core machine. Its bench runs, faults included, add up to about 387 minutes, each
on one core. Inside that run the slowest corner of each bench ran for, in minutes
against the bench's limit: loop 36 of 110, qdiv_lock 22 of 50, cycles 16 of 65, blocks
15 of 50 and startup 15 of 45. On a 2-core machine the same run would take over three
hours, past CI's two-hour limit.

| Target | What it does |
|---|---|
| `make lock` | loop bench at typical: ratio 16, preset codes, 100 ps start error, 48 reference cycles (about 200 ns, 42 CPU minutes) |
| `make test` | pytest, then `signoff run signoff/fabricpll.toml` |
| `make settle` | settle bench at typical and doc/plots/settle-transient.png (about 18 CPU minutes) |
| `make tuning` | oscillator tuning curves at typical, doc/plots/tuning-curves.png |
| `make crossings` | blocks, pump, startup and qdiv_lock at slow_cold, fast_hot and the two pairings of passives against transistors (`benches/crossings.toml`), outside CI; `make -j2 crossings` runs two at a time |
| `make buffers CORNER=slow` | release gate and phase buffers at one corner (`BUFFERS_FLAGS=--wire2x` or `--power-up`), outside CI, about 4 CPU minutes |
| `make buffer-mismatch CORNER=slow` | threshold mismatch of the release gate and buffers over 20 seeds (`MISMATCH_FLAGS=--wire2x`, `--sensitivity`, `--seeds`, `--max-step`), outside CI, about 6 CPU minutes |
| `make pump CORNER=typical` | pump currents, PFD charge, preset and window comparator at one corner, outside CI, about 7 CPU minutes |
| `make tspc CORNER=typical` | TSPC division check at one corner (`TSPC_FLAGS` passed on), outside CI, about 2 CPU minutes |
| `make tables` | gm/ID and inverter-delay tables from the kit, tables/*.csv |

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one subcircuit per block; `pll.sp` wires them and is included by the benches |
| `benches/` | the sign-off benches (blocks, qdiv_lock, settle, startup, cycles, loop), the buffers and pump benches run by make targets, and `crossings.toml`, the configuration of the crossing runs outside CI; `behavioural/` holds `settle_vco.sp`, the fitted oscillator and dividers of the settle bench, and the behavioural blocks used to close the loop first, which no row uses |
| `fabricpll/` | ngspice runner and measurements (edges, phase and frequency error, counts, charge, power), bias, band, pump, TSPC, divider, buffer and settling measurements, whole-loop decks |
| `scripts/` | the generator of the kit tables |
| `tables/` | gm/ID and delay tables swept from the kit (generated) |
| `tests/` | pytest tests; own inputs in `tests/cases/`, fault patches in `tests/faults/` |
| `doc/` | design notes per block with the failures met, the design review table and plots |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
