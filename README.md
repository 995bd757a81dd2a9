# pileguard

pileguard is a regression bench for standby leakage. It re-measures the subthreshold leakage and stacking factors of sky130 cells in ngspice, writes state-dependent Liberty from its own runs, and prints every figure that a change of model file, ngspice option or corner moves. The method is the stacking-factor analysis of "Topological Analysis for Leakage Prediction of Digital Circuits" (Jiang, Tiwari, de la Iglesia, Sinha).

Each cell is described once, in `cells/sky130_fd_sc_hd.toml`, as a series-parallel pull-down network and its Liberty function. The same description gives the generated subcircuit, the Verilog model and the `when` conditions of the Liberty. Device flavours and sizes are read from the kit's SPICE of the same cell. Every input state is simulated in one deck per model section, together with one off device of each flavour and size, so that the stacking factor of a state is measured against reference currents from the same operating point.

## Set-up

You need Python 3.11, ngspice 45, the sky130A kit under `$PDK_ROOT`, and the `signoff` command. On a fresh machine, two commands cover the normal work:

```
make            # creates .venv, characterises the default configuration, writes build/lib/*.lib and the report
make test       # creates .venv if needed and runs the tests
```

Only the last line of `signoff run signoff/pileguard.toml` counts: the libraries are signed off when it reads SIGNOFF PASS. SIGNOFF OPEN means that every failing item stands on `signoff/pending`, which lists what is not built or not met yet.

## Studies

| command | what it runs | output |
|---|---|---|
| `pileguard cells` | every input state of every configured cell at each section, supply and temperature | `build/cells/states.csv`, `build/cells/report.txt`, `build/cells/*.sp`, `build/verilog/*.v` |
| `pileguard lib` | the cells study, then input capacitance at each written corner | `build/lib/pileguard_CORNER.lib`, `build/lib/pincap.csv` |
| `pileguard convergence` | the cells study, then a fixed sample of states as single-instance decks at `gmin=1e-21 reltol=1e-6` | `build/cells/convergence.txt` |

Run them as `.venv/bin/pileguard STUDY`, or through `make cells`, `make lib` and `make convergence`. Each study prints a line as each deck finishes, and exits non-zero when any deck failed or a check it owns was missed. `--config FILE` lays a configuration over `configs/default.toml` and may be repeated.

## Configuration

`configs/default.toml` holds the defaults.

| key | default | meaning |
|---|---|---|
| `model_file` | `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` | model library |
| `sections` | `tt`, `ff`, `ss` | sections of the model library |
| `supplies` | `nominal`, `reduced` | read from the hd Liberty headers at run time, or volts |
| `temperatures` | -40, 25, 100 | in C, refused outside -40 to 125 C |
| `options` | `gmin=1e-18 reltol=1e-4` | the ngspice `.options` line |
| `cells` | `inv_1`, `nand2_1` | names in `cells/sky130_fd_sc_hd.toml` |
| `lib_corners` | `tt_025C_1v80`, `tt_025C_1v28` | corners of `signoff/pileguard.limits.toml` that `pileguard lib` writes |
| `deck.max_instances` | 60 | instances in one leakage deck, reference devices included |
| `pool.workers` | 2 | ngspice runs at once |

The nominal supply is the `nom_voltage` of the kit's `tt_025C_1v80` hd library, and the reduced supply is the lowest `nom_voltage` among the shipped hd libraries (1.28 V). Only the header of each Liberty file is parsed.

Keep `gmin` at 1e-18 or below, because ngspice's default of 1e-12 adds about 1.8 pA per junction at 1.8 V, many times the leakage of a two-high stack. Do not tighten `abstol` or `reltol` for whole decks either: at `abstol=1e-18 reltol=1e-6` a deck of 54 states fails every stepping method, falls back to a transient operating point and reports nanoamperes where the answer is femtoamperes (the recorded log is `tests/cases/logs/states_x9_transient_op.out`). The convergence sample re-runs states alone at tight options instead.

## Runs, failures and the cache

Each deck runs in its own folder `build/runs/KEY/` with one ngspice thread, two decks at a time. A run fails when ngspice exits non-zero or its log shows an error, a singular matrix, a time step too small, a failed gmin or source stepping, a transient operating point, a subcircuit redefinition or a convergence failure, or when an expected `pg KEY = VALUE` line is missing or does not parse. ngspice exits 0 after most of these, so the log is read rather than the exit status. A failed deck gives no value, and the study names every failed deck with its run folder after the others finish.

Results are cached in `build/cache/`, or in the folder that `PILEGUARD_CACHE` names. The key is the SHA-256 of the ngspice version line, the `.spiceinit` text and the deck text with the digest of every model file it includes, followed recursively through the named section. A changed model file, section, temperature, supply or option is therefore a miss. An entry is written under a temporary name and renamed, and an entry whose stored deck differs from the requested deck stops the run. A rerun with nothing changed is served wholly from the cache and writes byte-identical tables.

A study stopped by SIGINT or SIGTERM kills its workers together with their ngspice runs, starts no further deck, prints one line on standard error and exits with 128 plus the signal number (130 or 143). A second signal during the stop is ignored. Each ngspice is also started with a parent-death signal through Linux's `prctl`, so that it dies with a worker that is killed, and a deck fails when `prctl` cannot be set. Decks that finished before the signal stay in the cache, so a rerun starts with them.

## Results

`build/cells/states.csv` is a long table with the columns `study`, `subject`, `vector`, `section`, `supply_v`, `temp_c`, `quantity`, `value` and `class`. Vectors list the inputs in the kit's pin order, so `01` on nand2_1 is A=0, B=1.

| quantity | meaning |
|---|---|
| `i_vpwr_a`, `i_vpb_a` | current delivered by the VPWR and VPB sources |
| `i_vgnd_a`, `i_vnb_a` | current returned through VGND and VNB, recorded apart |
| `i_leak_a`, `p_leak_w` | VPWR plus VPB, and that current times the supply |
| `v_out_v` | the output, which must lie within 10% of the supply from the rail that the function gives |
| `i_ref_a` | the sum over the cell's devices of the off current of one device of the same flavour and size |
| `xs` | `i_ref_a / i_leak_a` of one state, the paper's equation 3 with measured reference currents |
| `xs_min`, `xs_max`, `xs_avg` | Table 1 of the paper: least and greatest Xs with their vectors, and the reference over the mean current of equiprobable states |

A reference nfet has its drain at the supply and its source, gate and bulk at 0 V. A reference pfet has its source and n-well at the supply, its gate at the supply and its drain at 0 V, so its well current (GIDL) is part of its leakage, as it is in a cell.

## Liberty

`pileguard lib` writes one library per corner of `lib_corners`, with the kit's cell names and LEF areas, pg pins, the function, input capacitance measured as charge over swing, one `leakage_power` group per input state with `related_pg_pin : VPWR` and the power from all supplies, and `cell_leakage_power` as the mean of the states. The libraries carry no timing tables yet. The committed samples in `lib/` are copies of `build/lib/` made by `make samples`, and signoff's `rebuilt` check holds them equal.

## Checks and CI

`bash .ci/run` installs the Python environment, runs `make test`, builds the libraries afresh, runs `signoff run signoff/pileguard.toml` whole, prints `signoff/pending`, and fails when signoff fails or an accuracy row (`acc_*`) stands on the pending list. It needs the machine's ngspice, OpenSTA, Yosys and signoff.

Design decisions and the faults found before the first line was written are in `doc/design_review.rst`.
