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
says. The DCO core's layout and its extracted figures are in `doc/dco_layout.rst`, and no figure in
this section comes from it. Every jitter figure is deterministic: the transient runs are
noiseless, and the random-jitter estimate is not built yet. The corners are typical (tt, 1.20 V,
25 C), slow (ss, 1.14 V, 125 C, worst-case passives) and fast (ff, 1.26 V, -40 C, best-case
passives). Every block and loop run takes one simulator setting, trapezoidal integration at
`reltol` 1e-3 with at least 50 time steps a DCO cycle (`benches/spicebench.py`, DR44).

### Specification rows

"CI run" is `signoff run signoff/tulvane.toml` inside `.ci/run` on a clean clone of commit 1059f4d,
with every bench at every corner, run on two cores of this machine (`taskset -c 0,1`) as on a
two-core CI machine, with the rest of the machine idle but for one pytest run of 84 s. Its spec group failed on one item alone: the pending row of the loop-lock row had nothing under it, because the loop now locks and settles at every corner, and that row has since been removed. Every other failure was on the pending list. Its bench CPU time is
in the simulation-time section below. The same run signed `signoff/dco_core.toml`, the drawn core,
to SIGNOFF OPEN: no DRC violation, 166 devices and 26 ports matched by LVS, and its one row, the
DCO bench on the extracted core, not built yet. The schematic differs from that of the run of
6c55e11 only in the tracking lines' drivers, which leave every static DCO figure as it was. The
DCO, detector and monitor rows and the model's relock and lock times read as they did then, within
the last digit. The tracking bandwidth reads 1.52 to 1.55 MHz against 1.47 to 1.62 then, and the
loop rows moved as the paragraph under the table says.

The loop bench runs the whole loop on transistors at each corner, at N = 18 at slow and N = 9 at
typical and fast: a warm start from the preset word that the model's search finds, a reference step
of +100 ps on the reference edge after lock rises, a settling allowance that the model predicts
before the run (the later of its own settling and the median over fifteen starts around it, plus 6
periods), and ten judged periods once the phase has settled, where the run ends. The model runs from
the same start and step and is fed only by the bench's own block runs at the corner (DCO band edges
and the target band's carries, tracking gain, restart error, detector offset and decision time),
never by the loop run. Its error is the RMS difference over the step's transient, until the later of
the two has settled plus ten periods, added in quadrature to the difference of their means over the
tail (`doc/model.rst`). The whole transistor runs took 12.8, 11.9 and 9.4 CPU-minutes at typical,
slow and fast in the CI run, under the 30 minutes beyond which the specification allows its two-run
form, so every corner has its whole run.

| row | limit | typical | slow | fast | source | run |
|---|---|---|---|---|---|---|
| DCO at search code 0 | at least 900 MHz | 1568.6 | 1118.7 | 2160.8 | transistors | CI run, bench `model` |
| DCO at the last search code | at most 450 MHz | 258.4 | 184.8 | 352.9 | transistors | CI run, bench `model` |
| wrong-way code steps | 0 | 0 | 0 | 0 | transistors | CI run, bench `model` |
| widest gap over 450 to 900 MHz, bound from measured codes | at most 1 fine step | 0.992 | 0.940 | 0.988 | transistors | CI run, bench `model` |
| DCO table at its check codes, worst error | at most 0.5 fine step | 0.16 | 0.13 | 0.14 | transistors and model | CI run, bench `model` |
| fine bank wrong-way steps, 10 mismatch samples | 0 | 0 (smallest step 0.229 %) | | | transistors | CI run, bench `fine_bank` |
| relock 9 to 18, worst of the stress set | at most 40 cycles | 38 | 40 | 38 | model | CI run, bench `model` |
| cold start to lock, N = 18 (stretch) | 22 cycles | 33 | 33 | 33 | model | CI run, bench `model` |
| tracking bandwidth, 2 ps modulation, no random jitter | at most 2.5 MHz | 1.52 | 1.55 | 1.53 | model | CI run, bench `model` |
| random jitter, 100 kHz to 25 MHz | 15 ps rms | not built | | | | |
| cold start locks and holds, N = 18 | lock held | yes, at 33 cycles | | | transistors | CI run, bench `coldstart` |
| loop power at 900 MHz | 20 mW | analog share 3.57 mW; logic share not built | | | transistors | CI run, bench `coldstart` |
| whole loop locks, settles a 100 ps step inside its allowance and answers both decision signs | lock held | yes, settled in 28 of 35 periods | yes, in 13 of 17 | yes, in 12 of 27 | transistors | CI run, bench `loop` |
| period deviation, p-p, ten periods after the step has settled | at most 40 ps | 7.1 | 4.4 | 5.5 | transistors | CI run, bench `loop` |
| period deviation, p-p, DCO core with the tracking code stepped 63 to 64 and back at 24 times over one period | at most 40 ps | 4.2 | 4.1 | 4.9 | transistors | CI run, bench `track_carry` |
| static phase error, mean of the ten judged periods | at most 60 ps | +3.4 | +15.8 | -0.3 | transistors | CI run, bench `loop` |
| monitor flags in the loop run | 0 | 0 | 0 | 0 | transistors | CI run, bench `loop` |
| model against the transistor run after the step | at most 20 % | 21.9 | 36.4 | 94.7 | model and transistors | CI run, bench `loop` |
| detector offset, 20 mismatch samples, worst | at most 60 ps | 8.87 | | | transistors | CI run, bench `bbpd` |
| monitor detects a 5 % step, bound over the window spacing from steps up and down at 1, 1.5 and 5.5 periods into a window | at most 20 cycles | 16.09 (worst step point 12.09) | 16.11 (12.11) | 16.08 (12.08) | transistors | CI run, bench `monitor` |
| monitor threshold less the worst count error at 450 MHz | at least 1 count | 3 | 3 | 3 | transistors | CI run, bench `monitor` |
| logic bench failures, reset unknowns, invariant violations | 0, 0, 0 | 0, 0, 0 (166 cocotb cases, 129 checks, and 0 lock-on-lost-phase and slow-recapture violations) | | | RTL and model | CI run, bench `logic` |
| setup and hold slack, route violations | 0 | not built | | | | |

One loop row is not met and stands on the pending list. The model's agreement misses at every
corner (21.9 % at typical, 36.4 % at slow and 94.7 % at fast). Each run raises lock while the phase
still swings, and the figures are far more sensitive than the circuit: the tracking-line drivers,
which leave the ring's frequency as it was, took slow from a run that did not settle inside its
allowance (CI run of 6c55e11) to one that settles in 13 of 17 periods. With `R1` 1.07 um wide
instead of 1.1 um, 3 % more resistance, the two-core CI run of 5c9201d read 151.7 % at fast
(`doc/design_notes.rst`). Started from the transistors' own state at the step, the model still
misses (42.4 % at typical, 64.4 % at fast), because the table puts the ring 0.03 to 0.2 % slower
than it runs in the loop. The relock row is met at slow with no margin (40 cycles). On tables from
the same bench at `reltol` 1e-4 it read 41, and it read 41 as well with the schematic's widths
moved onto the 5 nm grid.

The widest DCO gap is met with almost no margin at typical and fast (0.992 and 0.988 fine steps).
The same bench read 0.936 and 0.926 at `reltol` 1e-4, so that margin is within the simulator
setting's own error, which the pending list records (DR44).

The monitor steps the reference 5 % up and down at 1, 1.5 and 5.5 periods into a window, with the
logic started in hold at the calibrated word. A step up to about 3.4 periods in flags its own window
and a later one the next, so the judged figure is the bound over the whole window spacing from the
points either side of that change. The locked 450 MHz run starts with the logic tracking in its
final gear and has the output buffer's input gates in place of the buffer. It also stops the DCO at
every corner and flags each time (4.6 cycles). Three planted
faults are caught in the CI run: a swapped pair of fine bits in `dco_core` (16 wrong-way steps at
every corner), the two taps of the detector's reset delay swapped, so its flip-flops clear before
the output flip-flop loads (no sample brackets an offset within 100 ps), and a `sar_search` that
keeps a bit when the divided clock is slow (138 failed tests).

### Blocks and the design review

| figure | value | limit | run |
|---|---|---|---|
| DCO band steps, fine LSB, smallest fine span over band step | 14.0 to 18.6 %, 0.26 to 0.30 %, 2.00 (typical); 1.92 at slow, 2.12 at fast | span at least 1.4 | `python3 benches/dco_core_tune.py --corner C` |
| DCO power at 898 MHz | 1.62 mW | | `make dco_core_tune` |
| restart error, N = 9 and 18, both ends of the final band | -33.8 to +65.4 ps typical, -38.4 to +16.4 slow, -40.7 to +69.6 fast (commit c4d0785) | 80 ps | `python3 benches/restart.py --corner C` |
| band-trial overspeed (DR15): a trial two bands above a band just slow for 900 MHz | reads fast at every corner (1348, 1120 and 1561 MHz, commit c4d0785) | reads fast | `python3 benches/restart.py --corner C` |
| comparisons 2 fine steps fast then slow and the reverse, no divided edge | 6 of 6 at every corner, R0 never captured (commit c4d0785) | all | `python3 benches/restart.py --corner C` |
| divider counts right at N = 9 to 18 at speed, 1.1 times the lower of 1.3 GHz and the measured code 0 | 10 of 10 at 1430 MHz (typical, fast) and 1232 MHz (slow), 1.23 to 1.43 GHz at the crossings | all | `python3 benches/divider.py --corner C --at-speed`, code 0 from `python3 benches/dco_core_tune.py --corner C --quick` |
| divider clock to output, power at 900 MHz, N = 18 | 231 ps, 0.21 mW | | `make divider` |
| bbpd offset and slowest decision, no mismatch | -2.4 ps, 0.81 ns | | `make bbpd` |
| monitor counts at 450, 900 and 1500 MHz, DCO stopped | 72, 144, 240 and 0 | exact | `make monitor_counter` |
| reference buffer duty, 0.4 to 1.2 V p-p, 1 and 2 ns edges | 50.3 to 51.2 %, 6.5 to 8.4 uA | 50 +- 5 %, 400 uA | `make ref_buffer` |
| output buffer driven by the DCO at 898 and 450 MHz | duty 50.5 and 51.5 % (typical, with the other blocks' dco_clk gates copied from their netlists), 48.4 and 50.8 % (slow), 51.4 and 51.8 % (fast, both with the former hand-copied gates); shortest pulse 550.7, 534.8 and 539.3 ps, no runt at any corner; 1.65 and 0.83 mW at typical | 50 +- 5 % | `python3 benches/out_buffer.py --corner C` |
| reset at 20 phases in tracking (DR11): the reset's cut of the last pulse, the shortest pulse at the load | at most 0.70 ps and 49.4 % of the period at typical with the logic in d_cosim, no runt, the DCO's own duty 49.6 % (commit c4d0785); 0.53 and 0.34 ps, 48.1 and 48.6 % at slow and fast in the bench's former fixed-word form, not rerun | 10 ps, 45 % | `python3 benches/reset_in_tracking.py --corner C` |
| reset in tracking with the codes from the logic (DR34): code steps while the ring ran, the codes' first move after `en` fell, the DCO period after the reset | 0 steps, 9.6 ns or later, within 0.13 % over 24 resets (typical, commit c4d0785); the former `code_map` read 5 steps a reset, moves 31 to 41 ns before `en` fell and the period 42.7 % short | 0, after `en` falls, 0.5 % | `python3 benches/reset_in_tracking.py --corner C` |
| monitor counter at code 0 at the fast corner | counts every gated edge, 363 a window at 2.27 GHz, 384 at 2.4 GHz | exact | `python3 benches/monitor_counter.py --corner fast --frequencies 2.27e9,2.4e9 --no-stopped` |
| every block's shortest bench at the four crossings | all pass (commit c4d0785) | all | `make crossings` |
| warm start to lock, model plant | 12.35 periods from a stopped ring, 13.35 from tracking | | `python3 benches/logic.py` (the CI run's logic bench) |
| simulator setting (DR44): DCO at the last code and widest gap at reltol 1e-4 and 1e-3, typical | 258.894 and 258.606 MHz, 0.9155 and 0.9043 fine steps; 679 and 422 CPU-seconds | gap moves at most a tenth of its margin | `python3 benches/dco_core_tune.py --corner typical` at both settings |
| DCO frequency steps of -4.8 to +4.8 % while locked at N = 9 and 18 (DR46): lock on a lost phase and recapture of a 1.2 % step, checked every period | 0 and 0 violations; 1.2 % steps back within 60 ps after 36 to 39 periods in the model (typical table) and 41 to 46 in cocotb | lock falls within 16 periods of the phase passing one DCO period, 1.2 % recaptured within 60 | `make model`, `python3 benches/logic.py --cases frequency_step` |
| logic on sg13g2_stdcell | 1,989 cells (1,983 before the lock release, 1,889 before the slip and restart), no latch, no loop | | `make synth` |

The crossings are slow and cold (ss, 1.14 V, -40 C), fast and hot at low supply (ff, 1.14 V,
125 C), and passives against transistors (ss with best-case passives, ff with worst-case passives).
At slow and cold the detector's offset grows to -15.3 ps, still within its bench's 20 ps.

### Static timing of the logic

`make sta` reads the synthesised netlist of `tulvane_ctrl` into OpenSTA at the kit's slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, with the constraints of
`flow/tulvane_ctrl.sdc` and a 5 % derate early and late. The netlist has no wires and no clock tree
yet, so the clocks are ideal with 0.1 ns of uncertainty. `fast` arrives 3.0 ns after the rising
reference edge (the detector bench's slowest decision is 0.81 ns after the later of its edges at
typical, and the rest allows for `ref_cmp` behind `ref_clk` and for the slow corner), `count`
6.5 ns after it (the counter bench checks that the count is final 6 ns after `window` falls), and
the register bus 8 ns after it. `go` is a clock of its own, asynchronous to the reference, with a
maximum delay of 2 ns from the toggle to the synchroniser's first flip-flop. Each corner's report
goes to `build/sta/`, and the target fails on a missing report, an unread figure or a negative
slack.

| corner | worst setup slack | its path | worst hold slack | its path |
|---|---|---|---|---|
| slow | +0.157 ns | `count[1]` to `lock_flag.out_en` | +0.212 ns | `reset_sync[0]` to `reset_sync[1]` |
| fast | +1.622 ns | `sequencer.go_toggle` to `sequencer.go_capture` | +0.043 ns | `reset_sync[0]` to `reset_sync[1]` |

The toggle flip-flop needs 0.831 ns high and low at slow with the pin's 0.5 ns edges (0.827 ns at
fast), so that is the shortest go the logic accepts, inside the 1 ns that the interface section
asks for. The toggle reaches `go_capture` with 1.28 ns to spare at slow. The paths from `fast` keep
2.70 ns at slow, because every falling-edge decision, the slip and the restart after it included,
is worked out for both values of `fast` from registered state and `fast` only selects. Before that
change (d1ce439) the slow corner read -9.118 ns from `fast` through the filter's adders and the
sequencer to `sequencer.wait_count[4]`. The count is now the late input. Without the slip and
restart (785676a) its worst path kept +0.620 ns to `lock_flag.out_en` at slow. The slip added
`lock_flag.regain`, which the monitor flag clears, and the count's paths kept +0.218 ns (c35ab68;
the design notes give the forms tried). The lock release adds its own term to the gate, and the
count's worst path, back to `lock_flag.out_en`, keeps +0.157 ns. The figures are from `make sta` at
commit 549b891, on the synthesised netlist with no wires. The run took 2.8 CPU-seconds from an empty build folder,
synthesis included, and 0.8 for the two OpenSTA runs and the check alone.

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
are from the CI run of 6c55e11, on two cores of this machine (`taskset -c 0,1`) with the rest of the
machine idle, as each bench printed them and `benches/cpu_table.py` collects them.

| bench | corners or samples | CPU seconds | per reference period of its longest run |
|---|---|---|---|
| `coldstart`, 48 periods after go | typical | 826 | 16.0 |
| `model`, block runs and the loop model | typical, slow, fast | 132, 132, 135 | |
| `loop`, block runs and one whole transistor run, ended once settled | typical, slow, fast | 909, 840, 697 | 13.0, 15.5, 9.5 (the whole run's CPU over the reference periods it ran) |
| `monitor`, a locked 450 MHz run, six step runs and a stopped DCO | typical, slow, fast | 801, 695, 887 | |
| `bbpd`, detector offset | 20 samples | 211 | |
| `fine_bank` | 10 samples | 60 | |
| `track_carry`, band edges, one undisturbed run and 24 stepped runs (CI run of 1059f4d) | typical, slow, fast | 141, 138, 123 | |
| `logic` | once | under 10 | |
| faults: the model bench again at three corners, `bbpd` again at 20 samples, the logic bench | | 463, 206, under 10 | |
| `signoff/dco_core.toml`: DRC, LVS and extraction of the drawn core, with `make layout` | | about 21 (outside this run, commit 5c49021) | |
| total of the bench runs | | 6,994 (116.6 minutes) | |

In the CI run of 1059f4d, whose CPU total had not been read when this section was written, the carry bench added 6.7 CPU-minutes, which puts the estimate at about 128 of the 150. The whole of `.ci/run` of 6c55e11 took 121.3 CPU-minutes (the shell's children, user and system
time, with the builds, pytest, cocotb and both configurations), inside its budget of 150, and
`make check` took 62 minutes of wall time. The run of eab44b7 had taken 147.7 CPU-minutes, 143.0 of
them bench runs, and 75.5 minutes. Most of the difference is the loop and monitor benches: the loop
runs now end sooner, because their allowances at slow and fast are shorter, and the monitor's runs
read 22 % less CPU with unchanged decks, so any one timing should be read as rough.
A two-core run of 5c9201d earlier the same day, with `R1` 1.07 um wide, read 132.5 CPU-minutes
and 68 minutes of wall time. The first two-core run of these benches, of 252fe60 with other
simulations on the rest of the machine, had taken 177.1 CPU-minutes of bench runs and 92 minutes.
The cuts since then are in the design notes: the loop run ends once settled, the monitor steps at
three points a direction and judges their bound, and its locked run starts tracking without the
output buffer. The budget leaves 28.7 CPU-minutes today, but the same benches read 143.0 minutes
in the run of eab44b7, so a bench change should still be costed against that run.

Benches outside CI: `make coldstart` (the main job) 1,494 CPU-seconds at 7b5cdeb, 28.9 a reference period, `make restart` about 6 CPU-minutes a corner, `make reset_in_tracking` 10 at
typical (24 runs of 24 CPU-seconds and its DCO code search), `make crossings` 51 at c4d0785, `make track_carry_extracted` about 16 a corner (910 to 958 CPU-seconds on the extracted core of cf37633), and `make loop_sweep` an estimated 4
CPU-hours. The loop sweep has not been run with the present bench. The six cases below ran with the
bench's former two-run form (ten locked transistor cycles beside a settling run with a behavioural
DCO, divider and monitor counter), whose model was fitted to the run, so they are a record of that
form and not of the present bench. The first three ran at commit aee954d and the N = 13 cases at
046a6ca.

| case | commit | locked and settled | period deviation, ten locked cycles | static phase error, settling run | settled after the step | model against the settling run | CPU seconds |
|---|---|---|---|---|---|---|---|
| typical, N = 18 | aee954d | yes | 4.7 ps | +4.2 ps | 13 periods | 10.2 % | 2,113 |
| slow, N = 9 | aee954d | yes | 8.6 ps | +15.6 ps | 30 periods | 8.8 % | 1,364 |
| fast, N = 18 | aee954d | yes | 25.0 ps | +4.5 ps | 3 periods | 7.9 % | 2,426 |
| typical, N = 13 | 046a6ca | yes | 5.5 ps | +10.7 ps | 34 periods | 9.0 % | 1,338 |
| slow, N = 13 | 046a6ca | yes | 6.6 ps | +13.3 ps | 18 periods | 7.1 % | 1,179 |
| fast, N = 13 | 046a6ca | yes | 6.6 ps | +3.9 ps | 27 periods | 18.8 % | 1,995 |

None flagged the monitor.

## Running it

Two commands set up and run everything on a fresh machine of this project's kind (Debian with
the IHP SG13G2 kit in `$PDK_ROOT`, ngspice 45, xschem, Icarus Verilog and Yosys):

```
make setup coldstart     # the main job: cold start at N = 18 on transistors, typical corner
make setup check         # the tests: builds from source, static timing, pytest, prints signoff/pending, signoff run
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
benches (`signoff help`). Only a last line of SIGNOFF PASS is signed off. `make check` runs it on
both configurations in `signoff/`: `dco_core.toml`, the drawn DCO core with its DRC, LVS and
extraction, and `tulvane.toml`, the loop on the schematics. Until every row is built, each ends in
SIGNOFF OPEN, and `signoff/pending` lists each row, cell and fault that is not met or not built yet
with its reason. CI prints that list.

## Repository

| folder | contents |
|---|---|
| `cells/` | one xschem schematic and symbol for each block |
| `spice/` | `tulvane_analog` and the top `tulvane` in hand-written SPICE, the bench loads, the reference sources, and behavioural stand-ins in `spice/behavioural/` |
| `rtl/` | SystemVerilog of the logic, `tulvane_ctrl` |
| `model/` | the sampled z-domain loop model in Python (`doc/model.rst`) |
| `benches/` | the sign-off benches, block benches, the shared bench module and the measurement code |
| `tests/` | pytest for the measurement code and the model, the logic's reset test, SystemVerilog and cocotb benches, `cases/` and the planted faults in `faults/` |
| `flow/` | the logic's synthesis check, timing constraints and static-timing script |
| `layout/` | the KLayout script of the DCO core, `make layout` |
| `signoff/` | the loop's configuration and the drawn DCO core's, the locked limits copies and `pending` |
| `doc/` | design review, design notes, the model, the wire-load rule, the DCO core's layout and plots |

## Blocks

Every block carries estimated wire loads on every net, from the rule in `doc/wire_loads.rst`
(0.2 fF per um of route, lengths from a floor-plan sketch of the block).

| block | devices | function |
|---|---|---|
| `ref_buffer` | 8 MOS, MIM, `rhigh` | AC-coupled self-biased inverter and squaring chain |
| `ring_enable` | 110 MOS, `rppd` | starts the ring on a reference edge, arms and clears the detector, `ref_cmp` replica of the restart path |
| `dco_core` | 164 MOS, `rppd` | three-stage ring, NAND first, thermometer-coded transmission-gate band paths, MOS-capacitor fine and tracking banks, the tracking lines through matched drivers |
| `divider` | 158 | TSPC counter, N from 9 to 18, retimed to `dco_clk` |
| `bbpd` | 150 | edge-capture flip-flops, NAND-latch arbiter, output flip-flop that `clear` never touches |
| `monitor_counter` | 118 | retimed window, 9-bit TSPC ripple counter with asynchronous clear |
| `out_buffer` | 38 | latch-based glitch-free gate and taper into the tile-clock load |

## Interface

`tulvane_ctrl` runs on the reference clock. A register write is taken on the rising edge that sees
`cfg_we` high, and `cfg_rdata` shows the register at `cfg_addr` one rising edge later.

`rst_n` clears the logic at once, except band, fine and track, which a reset in tracking holds
until the ring has stopped. They take their reset values on the falling edge after the third rising
reference edge of the reset, so a power-up reset must span three rising reference edges.

`go` starts a search, or a warm start with `warm` set, on its rising edge at any phase to the
reference. A go that arrives during a search or a warm start waits for its end, and further gos
in that time merge with it. The pin must be high and low for at least 1 ns each with edges of at
most 0.5 ns, and its rising edges must be at least 40 ns (two reference periods) apart. Rising
edges closer than that, as in a bounce, can cancel or count as two gos, so a source that can bounce
must be debounced before the pin.

`lock` rises once the tracking filter has captured the phase after a search or warm start and a
monitor window has read clean, and `out_en` follows it while CTRL `out_enable` is set. The loop
bench's period-deviation figure covers ten periods after a settled step. A locked loop often sits
on the tracking bank's 63/64 carry, and the carry row of the results table covers a step across it
at any time in the DCO cycle. A monitor
flag, a tracking code at either end of its range or a go drops both, and lock then stays low until
the next search, which `auto_relock` starts. A phase that the loop no longer holds, seen as a run of
20 equal detector decisions in lock, drops lock as well, but the loop recaptures it within
tracking. In the lock gear such a run first releases lock: the filter steps up to its second gear
and pulls the phase back with the ring running and `out_en` high, and lock rises again when the
decisions reverse. A small phase step near the lock edge ends there. If the run goes on for 8 more
decisions, or comes in any other gear, it is a slip. The ring is stopped and restarted on a
reference edge with its codes kept, which zeroes the phase, and the filter takes up the frequency
error again from its first gear. `out_en` falls on the slip's edge and rises three periods later,
once the ring runs again, and stays high through the rest of the recapture while the monitor reads
no flag and the code is not saturated. A droop within
the monitor's threshold therefore costs the tile three periods of clock, one of them with the ring
stopped, and not the 15 to 20 periods until lock. Meanwhile the frequency overshoots the target by
about the size of the step (1.2 to 1.4 % after a 1.2 % step in the model), within the monitor's
threshold. Lock rises again by its usual rule, for a 1.2 % step 26 to 41 periods after the step in
the model at three corners, and STATUS bit 15 records that a release or a slip happened.

| address | register | access | contents |
|---|---|---|---|
| 0 | CTRL | read, write | bit 0 `out_enable`, bit 1 `auto_relock`, bit 2 `warm`, bit 3 `hold`. Every search and warm start clears `hold`. |
| 1 | RATIO | read, write | N from 9 to 18, reset 18. A written ratio waits for the next go, and until then the loop, its retries and its warm fallbacks keep the ratio of the last accepted go. A value outside 9 to 18 is refused and sets `err`. |
| 2 | THRESHOLD | read, write | monitor threshold in counts, 9 bits, reset 3 |
| 3 | STATUS | read, and a 1 written to bit 3 clears `err`, to bit 15 `phase_lost` | bit 0 `lock`, 1 `mon_flag`, 2 `cal_fail`, 3 `err`, 7:5 sequencer state (6 while the ring restarts after a slip), 10:8 tracking gear, 12:11 attempt, 13 go waiting, 14 warm start active, 15 `phase_lost`, set by a lock release or a slip and kept until cleared |
| 4 | CODE | read | search word {band[2:0], fine[6:0]} |
| 5 | TRACK | read | tracking code |
| 6 | COUNT | read | the monitor's last count |
| 7 | WARM | read, write | stored search word for a warm start, reset 0. A value wider than 10 bits is refused and sets `err`. |
