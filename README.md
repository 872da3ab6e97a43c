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

RESULTS_TABLE

## Running it

Two commands set up and run everything on a fresh machine of this project's kind (Debian with
the IHP SG13G2 kit in `$PDK_ROOT`, ngspice 45, xschem, Icarus Verilog and Yosys):

```
make setup coldstart     # the main job: cold start at N = 18 on transistors, typical corner
bash .ci/run             # the tests: builds from source, pytest, logic bench, signoff run
```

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
BLOCK_TABLE
