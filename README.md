# Tulvane

Tulvane is an all-digital PLL with a built-in frequency monitor for the per-tile clock of a
many-core accelerator, designed at transistor level on IHP SG13G2. It multiplies a 50 MHz
reference by an integer N from 9 to 18, so the tile sees 450 to 900 MHz. The loop is retuned on
every voltage and frequency step, so it starts from a stopped DCO at every corner and must lock
quickly.

The loop first finds its band by a subtraction-only successive-approximation search over the
10-bit word {band[2:0], fine[6:0]}. The word counts frequency removed from the fastest setting, so
the search starts at code 0 and sets one trial bit per comparison, MSB first, keeping the bit only
if the divided clock is still fast. Before every comparison the ring is stopped and restarted on a
reference edge, so each comparison starts with zero phase error. The search result is then frozen,
and a bang-bang proportional-integral filter with sigma-delta dither moves only the tracking bank.
A tile that returns to a ratio it has used before can skip the search with a warm start from a
stored search word, and `hold` freezes the tracking code while the monitor keeps counting.

```
ref_in ─► ref_buffer ─► ref_clk ─┬─► tulvane_ctrl (logic, 50 MHz) ─► lock, mon_flag, cfg_rdata
                                 └─► ring_enable ─► en ─► dco_core ─► dco_clk ─┬─► divider ─► div_clk ─┐
                                     ring_enable ─► ref_cmp, arm, clear ──────┼──────────────► bbpd ◄──┘
                                                                              ├─► monitor_counter ─► count
                                                                              └─► out_buffer ─► clk_out
   tulvane_ctrl ─► run, track_mode ─► ring_enable     bbpd ─► fast ─► tulvane_ctrl
   tulvane_ctrl ─► band_sel, fine, track ─► dco_core   tulvane_ctrl ─► window, count_clear ─► monitor_counter
```

## Results

Every figure below is from the schematic netlists with estimated wire loads (`doc/wire_loads.rst`),
or from the loop model fed by those netlists' block runs at the same corner, as the source column
says. No layout is drawn yet. Every jitter figure is deterministic: the transient runs are
noiseless, and the random-jitter estimate is not built yet. The corners are typical (tt, 1.20 V,
25 C), slow (ss, 1.14 V, 125 C, worst-case passives) and fast (ff, 1.26 V, -40 C, best-case
passives).

### Specification rows

"CI run" is `signoff run signoff/tulvane.toml` inside `.ci/run` on a clean clone of commit f114bbf,
with every bench at every corner. The commits after it change only documents, the bench module's
corner header for runs outside signoff, and tests.

| row | limit | typical | slow | fast | source | run |
|---|---|---|---|---|---|---|
| DCO at search code 0 | at least 900 MHz | 1570.3 | 1119.8 | 2163.2 | transistors | CI run, bench `model` |
| DCO at the last search code | at most 450 MHz | 259.0 | 185.2 | 353.6 | transistors | CI run, bench `model` |
| wrong-way code steps | 0 | 0 | 0 | 0 | transistors | CI run, bench `model` |
| widest gap over 450 to 900 MHz | at most 1 fine step | 0.86 | 0.87 | 0.85 | transistors | CI run, bench `model` |
| fine bank wrong-way steps, 10 mismatch samples | 0 | 0 (smallest step 0.229 %) | | | transistors | CI run, bench `fine_bank` |
| relock 9 to 18, worst of the stress set | at most 40 cycles | 38 | 39 | 38 | model | CI run, bench `model` |
| cold start to lock, N = 18 (stretch) | 22 cycles | 34 | 36 | 35 | model | CI run, bench `model` |
| tracking bandwidth, 2 ps modulation, no random jitter | at most 2.5 MHz | 1.68 | 1.40 | 1.60 | model | CI run, bench `model` |
| random jitter, 100 kHz to 25 MHz | 15 ps rms | not built | | | | |
| cold start locks and holds, N = 18 | lock held | yes, at 33 cycles | | | transistors | CI run, bench `coldstart` |
| loop power at 900 MHz | 20 mW | analog share 3.56 mW; logic share not built | | | transistors | CI run, bench `coldstart` |
| loop locks from a warm start and settles a 100 ps step (N = 9, 18, 9) | lock held, phase within 30 ps | yes | no, phase not settled | yes | transistors | CI run, bench `loop` |
| period deviation in lock, p-p | at most 40 ps | 3.75 | 4.30 | 5.16 | transistors | CI run, bench `loop` |
| static phase error, mean of the ten settled periods | at most 60 ps | +5.8 | +274 (not settled) | -2.7 | transistors | CI run, bench `loop` |
| monitor flags in the locked run | 0 | 0 | 0 | 0 | transistors | CI run, bench `loop` |
| model against transistors after the step | at most 20 % | 23.8 | 195 | 52.1 | model and transistors | CI run, bench `loop` |
| detector offset, 20 mismatch samples, worst | at most 60 ps | 8.87 | | | transistors | CI run, bench `bbpd` |
| monitor detects a 5 % step, worse of up and down | at most 20 cycles | 13.59 | 13.60 | 13.58 | transistors | CI run, bench `monitor` |
| monitor threshold less the worst count error at 450 MHz | at least 1 count | 3 | 3 | 3 | transistors | CI run, bench `monitor` |
| logic bench failures, reset unknowns, invariant violations | 0, 0, 0 | 0, 0, 0 (47 cocotb cases, 126 checks) | | | RTL and model | CI run, bench `logic` |
| setup and hold slack, route violations | 0 | not built | | | | |

The monitor bench also stops the DCO at every corner, and it flags each time (4.6 cycles at slow).
Three planted faults are caught in the CI run: a swapped pair of fine bits in `dco_core` (16
wrong-way steps at every corner), the two taps of the detector's reset delay swapped, so its
flip-flops clear before the output flip-flop loads (no sample brackets an offset within 100 ps),
and a `sar_search` that keeps a bit when the divided clock is slow (46 failed tests).

### Blocks and the design review

| figure | value | limit | run |
|---|---|---|---|
| DCO band steps, fine LSB, smallest fine span over band step | 14.0 to 18.6 %, 0.26 to 0.30 %, 2.00 (typical); 1.92 at slow, 2.12 at fast | span at least 1.4 | `python3 benches/dco_core_tune.py --corner C` |
| DCO power at 898 MHz | 1.62 mW | | `make dco_core_tune` |
| restart error, N = 9 and 18, both ends of the final band | -32 to +67 ps typical, -36 to +18 slow, -39 to +71 fast | 80 ps | `python3 benches/restart.py --corner C` |
| band-trial overspeed (DR15): a trial two bands above a band just slow for 900 MHz | reads fast at every corner (1348, 1120 and 1561 MHz) | reads fast | `python3 benches/restart.py --corner C` |
| comparisons 2 fine steps fast then slow and the reverse, no divided edge | 6 of 6 at every corner, R0 never captured | all | `python3 benches/restart.py --corner C` |
| divider counts right at N = 9 to 18 at speed | 10 of 10 at 1.43 GHz (typical, fast), 1.13 GHz (slow), 1.23 to 1.43 GHz at the crossings | all | `python3 benches/divider.py --corner C --at-speed` |
| divider clock to output, power at 900 MHz, N = 18 | 231 ps, 0.21 mW | | `make divider` |
| bbpd offset and slowest decision, no mismatch | -2.4 ps, 0.81 ns | | `make bbpd` |
| monitor counts at 450, 900 and 1500 MHz, DCO stopped | 72, 144, 240 and 0 | exact | `make monitor_counter` |
| reference buffer duty, 0.4 to 1.2 V p-p, 1 and 2 ns edges | 50.3 to 51.2 %, 6.5 to 8.4 uA | 50 +- 5 %, 400 uA | `make ref_buffer` |
| output buffer driven by the DCO at 898 and 450 MHz | duty 50.0 and 51.3 %, shortest pulse 555.7 ps, 1.63 and 0.82 mW | 50 +- 5 % | `make out_buffer` |
| shortest pulse at the load, reset at 20 phases in tracking (DR11) | 555.2 ps at typical, no runt; misses at slow and fast (see the pending list) | 555 ps | `make reset_in_tracking` |
| every block's shortest bench at the four crossings | all pass (the DCO and restart benches at fast with worst-case passives in a rerun, after a fix to the bench module) | all | `make crossings` |
| warm start to lock, model plant | 13.4 cycles from a stopped ring, 14.4 from tracking | | `python3 benches/logic.py` |
| logic on sg13g2_stdcell | 1,454 cells, no latch, no loop | | `make synth` |

The crossings are slow and cold (ss, 1.14 V, -40 C), fast and hot at low supply (ff, 1.14 V,
125 C), and passives against transistors (ss with best-case passives, ff with worst-case passives).
At slow and cold the detector's offset grows to -15.3 ps, still within its bench's 20 ps.

## Plots

![DCO tuning at three corners](doc/plots/tuning_curve.png)

![Cold start at N = 18](doc/plots/lock_transient.png)

Both are generated. `doc/plots/plot_tuning.py` draws every band against the fine code at the three
corners from the CSVs that `benches/dco_core_tune.py --corner C` writes (`make dco_core_tune
tuning_corners`), and `doc/plots/plot_lock.py` draws the cold start (search word, tracking code,
`fast`, lock flag and the DCO frequency of each reference period in which the ring ran throughout)
from its raw file. `make plots` redraws both from the last runs. The tuning curves are from the
schematic as committed. The cold-start plot comes from an earlier run of the same bench, made
before the last changes to the DCO's sizes and the tracking gears, and the CI run's cold start
(33 cycles to lock) is the figure that counts.

## Simulation time

ngspice evaluates every PSP device at every time point, about 25 to 45 us per device, so every
bench is budgeted as its CPU seconds a reference period times its periods. The CPU seconds below
are from the CI run, which ran the benches side by side on eight cores, as each bench printed
them and `.ci/run` collects them (`benches/cpu_table.py`).

| bench | corners or samples | CPU seconds | per reference period |
|---|---|---|---|
| `coldstart`, 47 periods at 50 steps a DCO cycle | typical | 1,107 | 24 |
| `model`, block runs and the loop model | typical, slow, fast | 281, 269, 288 | |
| `loop`, a warm start, a 100 ps step, ten settled and ten fine periods | typical, slow, fast | 1,946, 1,876, 1,501 | 20 to 30, about 105 in the fine periods |
| `monitor`, a locked 450 MHz run and three small-deck runs | typical, slow, fast | 1,338, 1,168, 1,535 | 16 to 23 (whole loop), 5 to 8 (small deck) |
| `bbpd`, detector offset | 20 samples | 585 | |
| `fine_bank` | 10 samples | 277 | |
| `logic` | once | about 5 | |
| faults: the model bench again at three corners, `bbpd` again at 20 samples, the logic bench | | 1,248, 804, about 5 | |
| total of `.ci/run`, user CPU of all its processes | | 14,272 (238 minutes) | |

That total is over the 200 CPU-minutes that keep a two-core machine inside CI's 120 minutes, and
stands on the pending list. The loop and monitor benches are over their plan of 20 and 12
CPU-minutes a corner. On this eight-core machine `make check` took 46 minutes of wall time.

Benches outside CI: `make restart` about 8 CPU-minutes a corner, `make reset_in_tracking` about
5, `make crossings` 61, and `make loop_sweep`, not run yet, an estimated 4.5 CPU-hours.

## Running it

Two commands set up and run everything on a fresh machine of this project's kind (Debian with
the IHP SG13G2 kit in `$PDK_ROOT`, ngspice 45, xschem, Icarus Verilog and Yosys):

```
make setup coldstart     # the main job: cold start at N = 18 on transistors, typical corner
make setup check         # the tests: builds from source, pytest, prints signoff/pending, signoff run
```

`.ci/run` checks that the tools are there, installs the Python packages (numpy, scipy, matplotlib,
pytest and cocotb) and runs `make check`, then prints every bench's CPU time from the sign-off
report.

`make coldstart` netlists the seven schematics, compiles the logic, runs go, band search and
tracking to lock with every analog block on transistors and the logic as RTL in ngspice's
d_cosim, and prints the ten comparisons and the figures, with the last ten periods at 200 steps a
DCO cycle. Its run folder is `runs/coldstart/`. `make model` runs the loop model alone on the
committed typical DCO table, and each bench has a make target of its own name.

The project needs the `signoff` command, which judges every row of the specification against the
benches (`signoff help`). Only a last line of SIGNOFF PASS is signed off. Until every row is built,
`signoff run signoff/tulvane.toml` ends in SIGNOFF OPEN, and `signoff/pending` lists each row,
cell and fault that is not met or not built yet with its reason. CI prints that list.

## Repository

| folder | contents |
|---|---|
| `cells/` | one xschem schematic and symbol for each block |
| `spice/` | `tulvane_analog` and the top `tulvane` in hand-written SPICE, the bench loads, the reference sources, and behavioural stand-ins in `spice/behavioural/` |
| `rtl/` | SystemVerilog of the logic, `tulvane_ctrl` |
| `model/` | the sampled z-domain loop model in Python (`doc/model.rst`) |
| `benches/` | the sign-off benches, block benches, the shared bench module and the measurement code |
| `tests/` | pytest for the measurement code and the model, the logic's reset test, SystemVerilog and cocotb benches, `cases/` and the planted faults in `faults/` |
| `flow/` | the logic's synthesis check |
| `signoff/` | the configuration, the locked limits copy and `pending` |
| `doc/` | design review, design notes, the model, the wire-load rule and plots |

## Blocks

Every block carries estimated wire loads on every net, from the rule in `doc/wire_loads.rst`
(0.2 fF per um of route, lengths from a floor-plan sketch of the block).

| block | devices | function |
|---|---|---|
| `ref_buffer` | 8 MOS, MIM, `rhigh` | AC-coupled self-biased inverter and squaring chain |
| `ring_enable` | 110 MOS, `rppd` | starts the ring on a reference edge, arms and clears the detector, `ref_cmp` replica of the restart path |
| `dco_core` | 125 MOS, `rppd` | three-stage ring, NAND first, thermometer-coded transmission-gate band paths, MOS-capacitor fine and tracking banks |
| `divider` | 158 | TSPC counter, N from 9 to 18, retimed to `dco_clk` |
| `bbpd` | 150 | edge-capture flip-flops, NAND-latch arbiter, output flip-flop that `clear` never touches |
| `monitor_counter` | 118 | retimed window, 9-bit TSPC ripple counter with asynchronous clear |
| `out_buffer` | 38 | latch-based glitch-free gate and taper into the tile-clock load |
