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

Every figure below is from the schematic netlists at the typical corner (tt, 1.20 V, 25 C),
deterministic unless it says otherwise. No layout is drawn yet, and the slow and fast corners are
not run yet. The run that made each figure is named beside it.

| figure | value | limit | run |
|---|---|---|---|
| cold start at N = 18: comparisons, each with the ring stopped and restarted on a reference edge | 10, ending at band 3 fine 0 (901.6 MHz at tracking code 64) | | `signoff run`, bench `coldstart` |
| restart error of those comparisons, worst | 37 ps | 80 ps (the plan's) | `signoff run`, bench `coldstart` |
| lock flag raised and held to the end of the run | yes, at 33 reference cycles from go, held 19 cycles to the end | raised and held (stretch: 22 cycles) | `signoff run`, bench `coldstart` |
| DCO frequency in lock, last ten reference periods | 899.96 MHz | 900 | `signoff run`, bench `coldstart` |
| DCO period deviation in lock, noiseless transient (deterministic) | 5.8 ps p-p | 40 (loop bench, not built) | `signoff run`, bench `coldstart` |
| mean phase at the detector inputs, last ten periods | +3.4 ps | 60 (loop bench, not built) | `signoff run`, bench `coldstart` |
| analog supply power in lock, with the tile-clock load | 3.48 mW | 20 with the logic (logic share not built) | `signoff run`, bench `coldstart` |
| monitor flags during the cold start | 0 | 0 | `signoff run`, bench `coldstart` |
| restart error, N = 18 (900 MHz) and N = 9 (450 MHz) | -26 ps and +27 ps | 80 ps (the plan's) | `make restart` |
| comparisons read right: 2 fine steps fast then slow, slow then fast, no divided edge | 6 of 6, restart edge never captured | all | `make restart` |
| shortest pulse at the tile-clock load, reset at 20 phases in tracking, 898 MHz | 555.5 ps (duty 50.0 %), no runt | 555 ps | `make reset_in_tracking` |
| DCO range, code 0 and last code | 1478 and 321 MHz | at least 900, at most 450 | `make dco_core_tune` |
| DCO band step, fine LSB, fine span over band step | 12.8 to 15.8 %, 0.23 to 0.26 %, 1.95 to 2.57 | | `make dco_core_tune` |
| DCO power at 898 MHz | 2.16 mW | | `make dco_core_tune` |
| bbpd offset and slowest decision | -1.9 ps, 0.72 ns | 60 ps with mismatch (not built) | `make bbpd` |
| divider clock to output, power at 900 MHz, N = 18 | 209 ps, 0.16 mW | | `make divider` |
| monitor counts at 450, 900, 1500 MHz, and with the DCO stopped | 72, 144, 240, and 0 | exact | `make monitor_counter` |
| reference buffer duty, 0.4 to 1.2 V p-p, 1 and 2 ns edges | 50.4 to 51.2 %, 6 to 8 uA | 50 +- 5 %, 400 uA | `make ref_buffer` |
| logic: reset test, invariants, closed-loop bench around a behavioural loop | 0 unknown outputs, 0 violations, 113 passed | 0, 0 | `signoff run`, bench `logic` |
| logic synthesised on sg13g2_stdcell | 1,396 cells, no latch, no loop | | `make synth` |

The cold start is a first look at the figures that the loop bench will judge at every corner
(period deviation, static phase error, monitor quiet); until that bench exists those rows stay
pending. The DCO ring restarted briefly at power-up, before the reset was released, because
`ring_enable` has no reset and settles within 1.3 periods; the plot shows that point at -7 cycles.

## Plots

![DCO tuning at typical](doc/plots/tuning_curve.png)

![Cold start at N = 18](doc/plots/lock_transient.png)

Both are generated. `doc/plots/plot_tuning.py` draws the tuning curve from the CSV that
`make dco_core_tune` writes (every band against the fine code, tracking code 64), and
`doc/plots/plot_lock.py` draws the cold start (search word, tracking code, `fast`, lock flag and the
DCO frequency of each reference period in which the ring ran throughout) from the cold start's raw
file. `make plots` redraws both from the last runs.

## Simulation time

ngspice evaluates every PSP device at every time point, about 25 to 45 us per device. The whole
loop has 712 devices and a cold start of 52 reference cycles after go took 2,103 s of CPU
(35 s a reference period over the whole run) in the run above, which had the machine to
itself. The whole of `.ci/run` took about 37 minutes, over its aim of 30. Measured run times:

| run | corner | CPU seconds |
|---|---|---|
| DCO alone, one DCO period at 898 MHz (`make dco_core_tune`) | typical | 0.25 |
| DCO alone, one DCO period (`benches/dco_core_tune.py --process ss --vdd 1.14 --temp 125`) | slow (ss, 1.14 V, 125 C) | 0.30 to 0.33 |
| whole loop, cold start, per reference period (`signoff run`, bench `coldstart`) | typical | 35 |
| whole loop, power-up and the first two comparisons, per reference period (`benches/coldstart.py --corner slow --cycles 8`, with other simulations on the machine) | slow | 18 |

## Running it

Two commands set up and run everything on a fresh machine of this project's kind (Debian with
the IHP SG13G2 kit in `$PDK_ROOT`, ngspice 45, xschem, Icarus Verilog and Yosys):

```
make setup coldstart     # the main job: cold start at N = 18 on transistors, typical corner
make setup check         # the tests: builds from source, pytest, prints signoff/pending, signoff run
```

`.ci/run` checks that the tools are there, installs the Python packages and runs `make check`.

`make coldstart` netlists the seven schematics, compiles the logic, runs go, band search and
tracking to lock with every analog block on transistors and the logic as RTL in ngspice's
d_cosim, and prints the ten comparisons and the figures. Its run folder is `runs/coldstart/`.

The project needs the `signoff` command, which judges every row of the specification against the
benches (`signoff help`). Only a last line of SIGNOFF PASS is signed off. Until every row is built,
`signoff run signoff/tulvane.toml` ends in SIGNOFF OPEN, and `signoff/pending` lists each row,
cell and fault that is not met or not built yet with its reason. CI prints that list.

## Repository

| folder | contents |
|---|---|
| `cells/` | one xschem schematic and symbol for each block |
| `spice/` | `tulvane_analog` and the top `tulvane` in hand-written SPICE, the bench loads, and behavioural stand-ins in `spice/behavioural/` |
| `rtl/` | SystemVerilog of the logic, `tulvane_ctrl` |
| `benches/` | the cold-start bench, block benches and the measurement code |
| `tests/` | pytest for the measurement code, the logic's reset test and closed-loop bench, `cases/` |
| `flow/` | the logic's synthesis check |
| `signoff/` | the configuration, the locked limits copy and `pending` |
| `doc/` | design review, design notes and plots |

## Blocks

| block | devices | function |
|---|---|---|
| `ref_buffer` | 8 MOS, MIM, `rhigh` | AC-coupled self-biased inverter and squaring chain |
| `ring_enable` | 112 | starts the ring on a reference edge, arms and clears the detector, `ref_cmp` replica of the restart path |
| `dco_core` | 125 MOS, `rppd` | three-stage ring, NAND first, transmission-gate band paths, MOS-capacitor fine and tracking banks |
| `divider` | 158 | TSPC counter, N from 9 to 18, retimed to `dco_clk` |
| `bbpd` | 150 | edge-capture flip-flops, NAND-latch arbiter, output flip-flop that `clear` never touches |
| `monitor_counter` | 118 | retimed window, 9-bit TSPC ripple counter with asynchronous clear |
| `out_buffer` | 38 | latch-based glitch-free gate and taper into the tile-clock load |
