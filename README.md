# pileguard

pileguard is a regression bench for standby leakage. It re-measures the subthreshold leakage and stacking factors of sky130 cells in ngspice, writes state-dependent Liberty from its own runs, and prints every figure that a change of model file, ngspice option or corner moves. The method is the stacking-factor analysis of "Topological Analysis for Leakage Prediction of Digital Circuits" (Jiang, Tiwari, de la Iglesia, Sinha).

Each cell is described once, in `cells/sky130_fd_sc_hd.toml`, as a series-parallel pull-down network and its Liberty function. The same description gives the generated subcircuit, the Verilog model and the `when` conditions of the Liberty. Device flavours and sizes are read from the kit's SPICE of the same cell. Every input state is simulated in one deck per model section, together with one off device of each flavour and size, so that the stacking factor of a state is measured against reference currents from the same operating point.

## Set-up

You need Python 3.11, ngspice 45, magic 8.3, the sky130A kit under `$PDK_ROOT`, and the `signoff` command. On a fresh machine, two commands cover the normal work:

```
make            # creates .venv, characterises the default configuration, writes build/lib/*.lib and the report
make test       # creates .venv if needed and runs the tests
```

Only the last line of `signoff run signoff/pileguard.toml` counts: the libraries are signed off when it reads SIGNOFF PASS. SIGNOFF OPEN means that every failing item stands on `signoff/pending`, which lists what is not built or not met yet.

## Studies

| command | what it runs | output |
|---|---|---|
| `pileguard cells` | every input state of every configured cell at each section, supply and temperature, and the same states in mechanism decks that print BSIM4's terms of every device | `build/cells/states.csv`, `report.txt`, `mechanism.csv`, `mechanism.txt`, `mechanism_misses.txt`, `xs_CELL_SECTION.png`, `build/cells/*.sp`, `build/verilog/*.v` |
| `pileguard lib` | the cells study, then input capacitance at each written corner | `build/lib/pileguard_CORNER.lib`, `build/lib/pincap.csv` |
| `pileguard stacks` | off stacks one to four deep of six device flavours at every gate vector, section and supply | `build/stacks/stacks.csv`, `node_order.csv`, `paths.csv`, `convergence.csv`, `misses.txt`, `report.txt`, three figures per section |
| `pileguard elw fit` | the stack matrix and the cells study (mostly from the cache), then S_x2, S_x3 and S_x4 fitted on their channel currents | `build/elw/factors.csv`, `fit_data.csv`, `report.txt` |
| `pileguard convergence` | the cells study, then a fixed sample of states as single-instance decks at `gmin=1e-21 itl1=10000 reltol=1e-5` | `build/cells/convergence.txt` |
| `pileguard table` | every state of every configured cell at each section over a grid of supplies and temperatures, refined until every midpoint holds | `build/table/table.csv`, `midpoints.csv`, `report.txt`, `leak_CELL_SECTION.png` |
| `pileguard leak CELL VECTOR --section S --supply V --temp C` | the table's leakage of one state at any point within its grid | printed |
| `pileguard extract` | magic on the kit's layout of every described cell and on one generated device of each stack flavour and size | `cells/sky130_fd_sc_hd_diffusion.csv`, `cells/sky130_fd_pr_diffusion.csv`, magic's files in `build/extract/` |
| `pileguard bench twin` | under `signoff run`, every state of the generated cells beside magic's netlist of the kit's layout of the same cells, at the corner that signoff sets | `twin/twin.csv` in signoff's folder of the corner, and the figure `twin_worst` |
| `pileguard bench playback` | under `signoff run`, every state of the cells played back in single-instance decks at points off the grid of `build/table/table.csv`, against the table | `playback/playback.csv` in signoff's folder of the corner, and the figures `playback_worst` and `playback_fine_worst` |
| `pileguard diff BEFORE.toml AFTER.toml` | the stack matrix and the cells study under two configurations, and every quantity that moved | `build/diff/moved.csv`, `compared.csv`, `unpaired.csv`, `report.txt` |

Run them as `.venv/bin/pileguard STUDY`, or through `make extract`, `make cells`, `make lib`, `make table`, `make stacks` and `make convergence`. Each study prints a line as each deck finishes. `--config FILE` lays a configuration over `configs/default.toml` and may be repeated. The diff takes its two configurations as arguments, and its exit status follows `diff`.

| exit status | `cells`, `lib`, `convergence`, `stacks`, `table` | `diff` |
|---|---|---|
| 0 | every deck ran and every check the study owns passed | nothing moved and every row found one partner (with `--expect moved`, something moved) |
| 1 | a deck failed, or a check of the finished run was missed | something moved or a row is unpaired |
| 2 | refused before any deck ran | refused, or a deck or an input failed |
| 130, 143 | stopped by SIGINT or SIGTERM | stopped by SIGINT or SIGTERM |

A refusal prints one line on standard error and starts no deck. A configuration, model library or command line that cannot be run, such as `pileguard stacks --confg x.toml`, also removes the outputs of the study, as a failed run does. `--help` prints the usage and removes nothing. A second run in the same tree is refused before it removes anything (see below).

## Configuration

`configs/default.toml` holds the defaults.

| key | default | meaning |
|---|---|---|
| `model_file` | `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` | model library, whose section of each corner every deck carries written out (see below); its path and those it names may hold no space or quote, because ngspice cuts an include path there |
| `sections` | `tt`, `ff`, `ss` | sections of the model library, each once |
| `supplies` | `nominal`, `reduced` | read from the hd Liberty headers at run time, or volts above 0 and up to 1.95 V |
| `temperatures` | -40, 25, 100 | in C, refused outside -40 to 125 C |
| `options` | `gmin=1e-18 itl1=1000 reltol=2e-3` | the ngspice `.options` line, see below |
| `ngbehavior` | `hsa` | ngspice's compatibility mode in `.spiceinit`: `hsa`, as the kit recommends, or `none` for ngspice's own mode |
| `cells` | `inv_1`, `nand2_1`, `nand4_1`, `nor3_1`, `a21oi_1`, `o211ai_1` | names in `cells/sky130_fd_sc_hd.toml`, each once |
| `lib_corners` | `tt_025C_1v80`, `tt_025C_1v28` | corners of `signoff/pileguard.limits.toml` that `pileguard lib` writes |
| `devices` | the six flavours of the stack matrix | `nfet_01v8`, `nfet_01v8_lvt`, `pfet_01v8`, `pfet_01v8_hvt`, `nfet_g5v0d10v5`, `pfet_g5v0d10v5`, each once |
| `stacks.depths` | 1, 2, 3, 4 | stack depths, each 1 to 4; 1 must be among them |
| `stacks.temperatures` | 25 | temperatures of the stack matrix, in C, within -40 to 125 C |
| `deck.max_instances` | 8 | instances in one leakage deck: one per cell, which holds all its states, and the reference devices |
| `deck.max_devices` | 588 | devices in one stack deck, under 2,500; a flavour's stacks always share a deck |
| `pool.workers` | 2 | ngspice runs at once |
| `table.max_rounds` | 8 | refinement rounds of the leakage table before a midpoint that still misses fails the study |
| `table.max_lines` | 64 | supply and temperature lines that the grid of one section may reach |
| `table.points_per_deck` | 60 | operating points in one table deck |
| `playback.draws`, `playback.seed` | 16, 1 | points of playback drawn at random over the grid, and the seed of the draw |

Every command checks the whole configuration before any deck runs, whichever study it runs. It plans the stack matrix and the cells study without running them, and checks each of `lib_corners` by name and against the sections, supplies and temperatures that the configuration runs. A configuration written for one study must therefore suit the other, so a file that narrows the supplies, sections or temperatures also sets `lib_corners` to the corners it still runs, or to none. Among the refusals are a stack or cell flavour that some section of the model library does not define, a flavour whose stacks exceed `deck.max_devices`, and a `deck.max_instances` that leaves no room for a cell beside the reference devices. A refused key is named with the file that gave it and its value as the file gives it.

Decks write each supply and temperature to ten significant digits, so 25 and 25.0000000001 are one temperature to ngspice. Two values of `supplies`, `temperatures` or `stacks.temperatures` that a deck writes alike are refused, and every value is kept as the deck writes it, so that the tables and the decks agree.

The nominal supply is the `nom_voltage` of the kit's `tt_025C_1v80` hd library, the reduced supply is the lowest `nom_voltage` among the shipped hd libraries (1.28 V), and no supply may exceed the highest (1.95 V). Only the header of each Liberty file is parsed.

`options` must be one line of `name=value` pairs. The names are `abstol`, `chgtol`, `gmin`, `gminsteps`, `itl1`, `itl2`, `itl4`, `itl5`, `pivrel`, `pivtol`, `reltol`, `srcsteps`, `trtol` and `vntol`, in any case and each once, and every value is a positive number (SPICE scale letters such as `f` are read). ngspice takes an unknown option name without a warning, and of two `gmin` values it keeps the first on one `.options` line and the last across two lines (measured with ngspice 45 on a diode reverse-biased at 1 V), so anything else is refused, as is a character that would end the line or start a comment. `gmin` must be given, at 1e-18 or below. Keep `gmin` at 1e-18 or below, because ngspice's default of 1e-12 adds about 1.8 pA per junction at 1.8 V, many times the leakage of a two-high stack. Do not tighten `abstol` or `reltol` for whole decks either: at `abstol=1e-18 reltol=1e-6` a deck of 54 states fails every stepping method, falls back to a transient operating point and reports nanoamperes where the answer is femtoamperes (the recorded log is `tests/cases/logs/states_x9_transient_op.out`, from a deck of one instance per state). The convergence sample re-runs states alone at tight options instead.

The default line `gmin=1e-18 itl1=1000 reltol=2e-3` was chosen once every device carried its diffusion geometry. A cold stacked state then has internal nodes held by currents of a few aA, and at `reltol=1e-4` the op of many such states found no solution. The options were tried on decks of the six cells over -40 to 125 C and 1.28 to 1.95 V at tt, ff and ss (the design review, G1, gives the runs). `reltol=2e-3` left 18 of 9,072 ops without convergence at `itl1=1000` and 5 at `itl1=10000`, and each such op is solved again alone (below). Its values agreed with decks at `gmin=1e-21 reltol=1e-6` within the VPB rounding below wherever those converged, while `reltol=1e-2` moved a 65 pA state by 1%. `itl1=10000` spent 460 s on one table deck at ss, whose ops at 81.25 C needed gmin stepping after their direct iterations ran out, and `itl1=1000` ran the same deck in 88 s. ngspice's KLU solver converged every op but left some ops at points that were not solutions: their VGND currents read up to 7 nA for states of a few femtoamperes, so the bench keeps the default sparse solver.

The runs that show the default line and `deck.max_instances = 8` (the six default cells and the two reference devices in one deck) were made at commit 5570646 with the configuration `default`: `pileguard lib`, `pileguard convergence` and `pileguard table`, and the twin and playback benches of `signoff run signoff/pileguard.toml` at commit f4041cb on the same build, whose twin deck still held 108 instances. Every op of every deck converged, in its deck or when solved again alone. The twin decks under the cap, two of 8 and 4 instances per corner, converged every op in their decks in the CI run at commit 9c6f179. In the cells study three ops of nor3_1 at 111 and -40 C failed in their decks and converged alone with ten times the `itl1`, and in the table 26 of its 170,856 ops failed in their decks (22 in the first round, 4 in the second, none in the third). Alone, 19 of them converged at the deck's options, 5 with ten times the `itl1` and 2 also with `gmin` ten times smaller. In the convergence sample three ops of nor3_1 at -40 C converged at no retry level, and they stand on `signoff/pending` as misses. The stack matrix converges at 25 C, where the default configuration runs it, but not at -40 C (section Stack matrix).

The options line is written in one form, so that one setting always makes the same decks, cache keys and configuration digest. Names are written in lower case and in alphabetical order, the whole-number options (`gminsteps`, `itl1`, `itl2`, `itl4`, `itl5`, `srcsteps`) as integers, and every other value as a mantissa of at most ten significant digits, without trailing zeros, and an unpadded exponent (`1e-18`, `2.5e-6`). `RELTOL=2m ITL1=1e3 GMIN=1e-18` is therefore written `gmin=1e-18 itl1=1000 reltol=2e-3`, which is the default line and the `[spice] options` of `signoff/pileguard.toml`. The rule on `gmin` applies to the value as given, so `gmin=1.00000000001e-18` is refused although it would be written `1e-18`.

## Runs, failures and the cache

A deck carries the model section of its corner written out, in place of a `.lib` line: the section's `.param` lines as they stand and each file that it includes by its resolved path. With the `.lib` line, ngspice 45 read every section of the combined library to find the one named, which took 9.6 s of a cells deck's 10 s, and the same deck written out ran in 0.44 s and printed the same digits (measured on one cells deck of tt from the run of commit 5570646, in a one-off run of the two decks; `tests/test_modelfile.py::test_written_out_section_reads_as_the_lib_line` compares one off nfet both ways). A section line that would steer the deck, such as `.control`, `.end`, `.options` or `.temp`, or a path with a space or quote, is refused before any deck is written. At commit 20c4a29, with the section written out, `pileguard lib`, `pileguard stacks`, `pileguard convergence` and `pileguard table` wrote every file of `build/cells`, `build/lib`, `build/stacks` and `build/table` byte for byte as at commit 5570646 (the figures included, and apart from the not-judged rows of `build/cells/report.txt`, whose format changed in between), in 38, 67, 99 and 779 s with two workers pinned to two cores, where the runs of commit 5570646 took 87, 88, 199 and 1390 s with two workers on an eight-core machine that other runs shared.

Each deck runs in its own folder `build/runs/KEY/` with one ngspice thread, two decks at a time. Before any deck runs, every deck and every file it includes is scanned, and a transistor line without all four of `ad`, `as`, `pd` and `ps` stops the study with the line named. A run fails when ngspice exits non-zero or its log shows an error, a singular matrix, a time step too small, a failed gmin or source stepping, a transient operating point, a subcircuit redefinition or a convergence failure, or when an expected value is missing or does not parse. The control block runs each `op` after a line `pg op NAME` and prints its values with one `print` command between the lines `pg block NAME` and `pg end NAME`, and each line of the block must name the expression that the deck asked for at that place. ngspice writes its log with `-o`, which keeps its notes in order with the printed values, so a note between `pg op NAME` and `pg block NAME` belongs to that op. One `print` of many expressions takes a small part of the time of a `let` and a `print` for each value, and `destroy all` after each block keeps ngspice from slowing with every plot it holds. The design review gives the measured times. ngspice exits 0 after most of these, so the log is read rather than the exit status. A failed deck gives no value, and the study names every failed deck with its run folder after the others finish.

A deck in which only some ops failed keeps the values of the others, and each failed op is solved again alone: in a deck that keeps every other line and every `alter` that sets it up, but runs only the failed ops, first at the deck's own options, then with ten times its `itl1`, then with `gmin` ten and a hundred times smaller as well. The first of these that converges gives the op's values, and the pool prints each retry. An op that none of them solves fails the study. The cache keeps each deck with its failed ops, and each retry deck as a deck of its own, so a rerun runs nothing. The signoff benches solve their ops again in the same way, in folders of their own. With geometry the same op converges or not with the ops that ran before it in the deck, so an op that failed in a deck of six cells often converges alone at the same options.

A failed dynamic gmin stepping fails the run even where ngspice's true gmin stepping then completes. The whole stack matrix at ss and `reltol=1e-5` took that path at 25 C and 1.80 V before each device's body had a source of its own (the recorded log is `tests/cases/logs/stacks_ss_reltol_1e-5.out`), and with each device's body on a source of its own it converged there by dynamic gmin stepping until the devices carried their diffusion geometry. In the run of `make diff-pairs` at commit 3fe32eb the whole matrix at `gmin=1e-18 reltol=1e-5` failed at 25 C at tt and ss at both supplies and at ff at 1.80 V, also when solved again alone at every retry level (`doc/diff.rst`). A route that accepted the recovered deck was tried and withdrawn, because its values did not agree with the one-flavour-a-deck run of the same options within the `[diff]` tolerances (`doc/diff.rst`).

A study owns its folders under `build/` (`cells` and `verilog`, `lib` for `pileguard lib`, `table` for `pileguard table`). It locks itself and each of these folders, through files in `build/.locks/`, before it removes anything. A second run of the same study in the same tree, or of a study that owns one of the same folders (`cells`, `lib` and `convergence` all own `build/cells`), is refused with exit status 2, and the message names the process that holds the lock. `pileguard bench` owns no folder under `build/` and takes no lock, because signoff runs it at several corners at once, and `pileguard leak` only reads `build/table/table.csv`, so it owns none either and exits 0 once it has printed the value or 2 when its input is refused. Two studies may still need one deck at once, and each worker locks its run folder while its ngspice runs, so the worker that comes second waits and then runs the deck in the folder alone. The study removes its folders before it runs and writes into `build/.staging/STUDY/`, whose folders take their place only when the study ends without an error. After a failed run, or one refused for its configuration or command line, none of that study's outputs is left. A study whose own check is missed, such as a convergence point outside its bound, still writes its report, names the miss there, and exits 1. `states.csv`, `pincap.csv`, `report.txt` and each library record the SHA-256 of the configuration that made them: the resolved keys, the content of the model sections and the cell descriptions.

Results are cached in `build/cache/`, or in the folder that `PILEGUARD_CACHE` names. The key is the SHA-256 of the ngspice version line, the `.spiceinit` text and the deck text with the digest of every model file it includes, followed recursively through the named section. A changed model file, section, temperature, supply or option is therefore a miss. The cache folder must be writable before any deck runs. An entry is written under a temporary name and renamed. An entry that cannot be read, or holds anything but the deck text and finite numbers, stops the run with its file named, and so does an entry whose stored deck differs from the requested deck, or two different decks of one run under one key. A rerun with nothing changed is served wholly from the cache and writes byte-identical tables.

A study stopped by SIGINT or SIGTERM kills its workers together with their ngspice runs, starts no further deck, prints one line on standard error and exits with 128 plus the signal number (130 or 143). A second signal during the stop is ignored. Each ngspice is also started with a parent-death signal through Linux's `prctl`, so that it dies with a worker that is killed, and a deck fails when `prctl` cannot be set. Decks that finished before the signal stay in the cache, so a rerun starts with them.

## Results

`build/cells/states.csv` starts with one `#` line that names the configuration and its digest, then holds a long table with the columns `study`, `subject`, `vector`, `section`, `supply_v`, `temp_c`, `quantity`, `value`, `class` and `resolution`. The cells study and the stack matrix judge some of their currents against the solver's resolution (see below) and write `resolved` or `below` there; every other row carries `-`. Vectors list the inputs in the kit's pin order, so `01` on nand2_1 is A=0, B=1.

| quantity | meaning |
|---|---|
| `i_vpwr_a`, `i_vpb_a` | current delivered by the VPWR and VPB sources |
| `i_vgnd_a`, `i_vnb_a` | current returned through VGND and VNB, recorded apart |
| `i_leak_a`, `p_leak_w` | VPWR plus VPB (the supply reading), and that current times the supply |
| `i_rail_a` | VGND plus VNB (the rail reading), which equals the supply reading by current conservation |
| `v_out_v` | the output, which must lie within 10% of the supply from the rail that the function gives |
| `i_ref_a` | the sum over the cell's devices of the off current of one device of the same flavour and size |
| `xs` | `i_ref_a / i_leak_a` of one state, the paper's equation 3 with measured reference currents, not formed below resolution |
| `i_channel_a`, `i_gidl_a`, `i_junction_a`, `i_impact_a` | the state's current by mechanism (section Leakage by mechanism), each judged against resolution; on a reference device, its `id` |
| `i_ref_channel_a`, `xs_channel`, `xs_channel_min`, `xs_channel_max`, `xs_channel_avg` | the same stacking factor and Table 1 on the channel current |
| `xs_min`, `xs_max`, `xs_avg` | Table 1 of the paper: least and greatest Xs with their vectors, and the reference over the mean current of equiprobable states; an extreme whose current lies within the resolution of other states' currents carries all their vectors, joined by `/` |

Each cell has one instance in a deck, fed by a supply source of its own that is switched on for its states alone, and its inputs are set by `alter` for each state. The other cells of the deck sit at 0 V meanwhile. Two cell instances powered at once kept the op of a cold stacked state from converging in every deck tried, while an unpowered cell does not disturb it (the design review, G1, gives the runs).

Each state's supply reading is held against its rail reading. Where they differ by more than the larger of 100 aA (the `[node_order]` current) and 1% of the larger reading, or where the supply reading lies under 100 aA, the state is below resolution: its rows carry `below`, its readings stand raw, and it gets no Xs. `tests/test_resolution.py` shows why the rail reading is needed. It reads nand4_1 at 0111 (tt, 1.80 V, -40 C) alone and in the deck of the six cells, and finds VGND and VNB equal in both while VPB reads 11 and 8 whole steps of 2^-57 A (6.9 aA). BSIM4's own well terms of the four pfets sum to about 1e-30 A, so that VPB reading is the solver's rounding and not a current of the cell (the Cells page of the user guide gives the readings). A reference device under 100 aA leaves its cells without Xs at that point. Table 1 takes its least and greatest Xs from the states that remain and marks them not judged where none remain, the Xs of the mean current stands only where every state is resolved, and a figure leaves the states below resolution out and says how many.

`build/cells/report.txt` gives Table 1 of every cell at every section, supply and temperature, and the current of every state at the operating points of `lib_corners`. The study fails when a Table 1 value of any cell and point is missing or stands twice. It also draws figure 3 of the paper for each cell and section, `xs_CELL_SECTION.png`, with the Xs of every vector grouped by the number of inputs at 1 and one series per supply and temperature, and the report names each figure. In the run of `pileguard lib` at commit 5570646 on the default configuration (SHA-256 `0ef8f40c40116125169300269ebb0be326afda88246559b83960a7ccc12ac2b1`, ngspice-45, two workers of a shared machine), the study took 64.4 s on an empty cache, 9.5 s of it drawing the 18 figures, and the whole command with the input capacitance took 87 s. The `pileguard convergence` that followed it ran the study from the cache in 11.0 s, 9.1 s of it drawing. In that run 210 of the 972 states were below resolution, 194 of them at -40 C and the other 16 at 1.28 V and 25 C. The Cells page of the user guide gives Table 1 of the six cells at tt, 1.80 V and 25 C beside the paper's, and the figure of nand4_1.

A reference nfet has its drain at the supply and its source, gate and bulk at 0 V. A reference pfet has its source and n-well at the supply, its gate at the supply and its drain at 0 V, so its well current is part of its leakage, as it is in a cell. Each takes the `end` row of its flavour and size (section Diffusion geometry below) on both sides. In the run above, the pfet_01v8_hvt of the hd _1 cells at tt and 1.80 V draws 1499.1 fA from its n-well at -40 C, 1499.8 fA at 25 C and 3254 fA at 100 C, and 4.57 fA from its source at 25 C and 5658 fA at 100 C.

`.venv/bin/python -m pytest -s tests/test_reference_well.py` splits the well current of the same pfet at tt and 1.80 V, at 25 and 100 C. Its deck `tests/cases/decks/reference_pfet_well.sp` steps the drain from 0 to 1.8 V in 0.1 V steps. With the drain at 0 V, gate-induced drain leakage (GIDL, BSIM4's `igidl`) is 1499 fA at both temperatures, and at a drain bias of 1.0 V it falls to 1.3 aA. A drain of 0.26 um² and 2.52 um, a little smaller than the `end` row's 0.29 um² and 2.58 um, draws 0.66 fA of drain junction current (`ibd`) at 25 C and 1687 fA at 100 C. A drain without area or perimeter, as the kit's hd SPICE leaves its devices, draws 10.0 fA at both temperatures.

## Leakage by mechanism

The cells study runs every state a second time in a mechanism deck (`pileguard/decks/mechanism.sp`) that holds the same instances, sources and options as its leakage deck and prints BSIM4's own terms of every device at every point: the channel current `id`, the GIDL currents `igidl` and `igisl`, the junction currents `ibd` and `ibs`, and the impact-ionisation current `isub`, type-normalised on a pfet. ngspice has no `ids`, and a print command that names it loses its whole line, so a deck that asks for a term ngspice lacks fails on its missing keys. The mechanism decks run at the cells study's points only, never in the leakage table or playback, because each term adds to the time of every op. A written corner always lies on those points, because `lib_corners` is refused otherwise. The terminal readings of a mechanism deck equal those of the leakage deck bit for bit, since ngspice solves each op afresh (`tests/test_mechanism.py`).

Each state's current is split into four quantities. The nets joined to VPWR through devices that are on form the supply side. The channel current is the `id` of each off device that leads out of the supply side, which is the off device nearest the supply. The GIDL, junction and impact currents are the terms of every nfet diffusion on the supply side, which run into the p-well, and of every pfet diffusion off it, which the n-well at the supply feeds. A term on a net below the off devices is fed by their channel and lies within the channel current, so the four add up to the state's current by current conservation. Along a stack the channel current falls, because internal junctions take part of it to the bulk, and `mechanism.csv` gives every device's terms and drain-source voltage.

Each split term is below resolution under the larger of 100 aA and 1e-5 of the state's current, as in the stack matrix, and the channel also where an off device that carries it has under 10 uV across it. A state below resolution has every term below. The report `build/cells/mechanism.txt` gives the checks, Table 1 of the channel current, which is the quantity of the paper's stacking factor, and the split of every state at every point.

The study holds the terms against the readings:

| check | held | on failure |
|---|---|---|
| gate terms `igs`, `igd`, `igb` of each reference device, once per flavour and section (the models set `igcmod` and `igbmod` to 0) | exactly 0 | the study fails |
| VNB reading against the sum of its nfets' `isub + igidl + igisl - ibd - ibs` | within the larger of 100 aA and 1e-5 of the state's current | the study fails |
| VPB reading against the same sum of its pfets | as VNB | the state is a `miss:bulk-vpb:` row of `signoff/pending` |
| the four terms against the rail reading | within the larger of 100 aA and 1% of the larger, as the supply and rail readings | the study fails |

A reading is held where its state is resolved and the junctions of its bulk have at least 10 uV across them. A source whose nodes sit at the supply reads in steps of 2^-58 A, and in the run of `pileguard cells` at commit ff2140d on the default configuration 52 of the 317 VPB readings held lay 1.0e-16 to 1.16e-15 A off their pfets' terms, while all 455 VNB readings held. The VPB differences did not change with `reltol=1e-4` or `abstol=1e-18` on nor3_1 and nand4_1 at tt and 25 C. With the deck's ground moved to the supply the same VPB readings agreed with their terms within 3e-18 A, but every op at -40 C then failed to converge, so the decks keep the rail as ground and the misses stand on the pending list. The largest misses, nor3_1 at 011 and 101 at ss and 100 C, lie 5.8e-16 to 1.16e-15 A off, 2e-4 to 4.3e-4 of the reading, and the four split terms of such states lay up to 4e-4 off their rail reading, so the split is held to the readings' own 1%. In that run the three mechanism decks took 6.1 to 7.8 s each on two workers, and the three ops that failed in them converged alone with ten times the `itl1` in 0.8 and 1.5 s.

In that run nand4_1 at tt, 1.80 V and 25 C draws 4.33 fA at 0000, of which 3.55 fA is channel and 0.69 fA is junction current, while at 1111 its four off pfets carry 18.3 fA of channel beside 5996 fA of GIDL.

## Stacking factors of the channel

`pileguard elw fit` fits S_x2, S_x3 and S_x4 with scipy on channel currents. A datum is the channel current of a series chain of k off devices over the `id` of the single device of the same flavour and size at the same point: every all-off stack of the stack matrix deeper than one, over its one-deep device, and every state of the fit gates `nand2_1`, `nand4_1` and `nor3_1` whose off network collapses to one series chain of at least two once every branch that conducts is dropped, over the cell's reference device. Each factor is keyed by flavour, section, supply, temperature, gmin and depth, because the factors move with temperature. A datum with a current below resolution is not fitted, and the report lists every key left without a factor. A configuration whose `gmin` lies above 1e-18 is refused before any deck runs, and the fit itself refuses a datum at such a gmin. The report gives each factor, the largest relative error of the factor against its data, and the paper's S_x2 < 1/8, S_x3 < 1/20 and S_x4 < 1/45 beside it. The paper's bounds are reported and are not pass marks. The collapse of off networks with these factors and its comparison on gates left out of the fit are not built yet.

## Leakage table

`pileguard table` gives a leakage figure at any supply and temperature of the operating range. Its grid starts from every `nom_voltage` and `nom_temperature` of the shipped hd Liberty headers, read at run time (ten supplies from 1.28 to 1.95 V, and -40, 25 and 100 C), and the top of the temperature range, 125 C. Every state of every configured cell, and the reference devices, is simulated at every point of the grid in each section, in decks that the cells study also uses at its own points, and each state is judged against the solver's resolution as in the cells study. The table and the cells study are not bit-identical at a shared point. `tests/test_table.py::test_cells_study_and_table_agree_within_resolution` holds them within the larger of `reltol` times the current and 100 aA, and in the runs at commit 5570646 the 56 currents at the Liberty corner tt_025C_1v80 differed by at most 21.7 aA between the two.

The table is interpolated linearly in the natural log of the current, in supply and in temperature, within the grid cell that holds the point. A point outside the grid is refused, and where a corner that carries weight at the point is below resolution the table forms no value. The grid is refined in rounds. Each round simulates the quarter points and the midpoint of every temperature interval at every grid supply, and the midpoint of every supply interval at every grid temperature, the last interval included, and compares each state there with the table of the grid so far. The error is divided by the locked `[playback_fine]` bound, 5% of the table's value or 10 fA, whichever is larger. A comparison is not judged where the state at the midpoint is below resolution or the table forms no value there. A midpoint at which any judged comparison misses becomes a grid line, and the next round begins. The study fails, naming its worst midpoints, when a round at `table.max_rounds` still misses, a grid would pass `table.max_lines`, or a round judges none of a section's comparisons.

| file in `build/table/` | content |
|---|---|
| `table.csv` | the long table, like `states.csv`, at every point of each section's final grid, after a line with the configuration digest and one line naming each section's grid |
| `midpoints.csv` | every midpoint comparison of every round, with both values, the error over its bound and the term that set the bound, or the reason it was not judged |
| `report.txt` | each section's final grid and, per round and section, the comparisons, those not judged, the misses and the worst midpoint, then the comparisons not judged by midpoint |
| `leak_CELL_SECTION.png` | leakage against temperature at every grid supply for the cell's highest and lowest state, with the playback points marked |

`pileguard leak nand4_1 0111 --section tt --supply 1.5 --temp 30` prints the state's current and power, the grid cell that they came from and the configuration digest of the table. Where the table forms no value at the point, it prints the raw supply reading of each corner of the grid cell and its resolution instead. In the run of `pileguard table` at commit 5570646 on the default configuration (SHA-256 `0ef8f40c40116125169300269ebb0be326afda88246559b83960a7ccc12ac2b1`), three rounds refined the grids to 10 supplies by 22 temperatures at tt, 25 at ff and 19 at ss, in 56 decks and 1382.6 s on two workers of a shared machine. The Leakage table page of the user guide gives the grids, the rounds and the figures of that run.

## Convergence sample of the cells

`pileguard convergence` runs the cells study, then every state of every cell at tt, and nand2_1 at 00 at ff and ss, once more at `gmin=1e-21 itl1=10000 reltol=1e-5`, at -40, 25 and 100 C and both supplies. Each cell of each section has a deck of its own with one instance. A deck holds only the points at which the main run resolved the state, and the report names the others as not run. A failed op is solved again alone, as in the main run, and an op that no retry solves, down to `gmin=1e-23 itl1=100000`, is a miss of its own. Each state's leakage must lie within the locked `[convergence]` bound of the sample's, 0.5% wherever the sample reads more than 100 aA. `build/cells/convergence.txt` gives every comparison. A point outside the bound is a miss, written into `build/cells/convergence_misses.txt` as a row for `signoff/pending`, and the study exits 1. `tests/test_convergence.py` passes only when the misses are exactly the `miss:cell-convergence:` rows of `signoff/pending`.

The figures below come from the run of `pileguard convergence` at commit 5570646 on the default configuration (SHA-256 `0ef8f40c40116125169300269ebb0be326afda88246559b83960a7ccc12ac2b1`, ngspice-45), which took 199 s on two workers of a shared machine with the cells study served from the cache. Of the 336 sample points, 71 were not run because the main run left them below resolution, 65 of them at -40 C and 6 at tt, 1.28 V and 25 C. Of the 265 points judged, 24 miss.

| kind of miss | points | where | figures |
|---|---|---|---|
| outside the bound | 21 | 18 at tt (at -40 C, or at 1.28 V and 25 C), and nand2_1 at 00 at ff (1.28 V, -40 C) and at ss (25 C, both supplies) | states of 0.14 to 9.63 fA, 0.50 to 14.5% apart, 1.7 to 77.2 aA |
| no op in any retry | 3 | nor3_1 at 110 at 1.28 V, and at 111 at both supplies, all at tt and -40 C | 0.1353, 1499.2 and 14.23 fA in the cells deck |

The largest share is nand4_1 at 1011 (tt, 1.80 V, -40 C), 0.2654 fA in the cells deck against 0.3105 fA alone, and the largest difference is nand2_1 at 00 (ss, 1.28 V, 25 C), 3.548 against 3.471 fA. Wherever the sample solved the op, every state above 10 fA lies within the bound. The main run solved nor3_1 at 111 and -40 C only alone and with ten times its `itl1`.

nand4_1 at 0111 (tt, 1.80 V, -40 C) is one of the misses, 0.3461 fA in the cells deck against 0.3886 fA alone. `tests/test_resolution.py` runs that state at the default options. In the deck of the six cells it reads 346.08 aA, as the main run does, and in a deck of its own 367.76 aA, 21.7 aA more, 20.8 aA of it in VPB. A deck of its own therefore moves the state by 6.3% at the same options.

## Diffusion geometry

Every device in every deck carries its drain and source areas and perimeters (`ad`, `as`, `pd`, `ps`). Without them the sky130 models give each junction a fixed saturation current of 1e-14 A at every size and temperature. The values come from two tables under `cells/`, which `pileguard extract` (or `make extract`) writes and which are committed. Each table starts with a line that names its generator, and its areas are in um2 and its perimeters in um.

| table | rows | source |
|---|---|---|
| `sky130_fd_sc_hd_diffusion.csv` | `cell`, `device`, `extracted`, `ad`, `as`, `pd`, `ps` of every generated device | magic's netlist of the kit's layout of each cell described in `cells/sky130_fd_sc_hd.toml` |
| `sky130_fd_pr_diffusion.csv` | `flavour`, `w`, `l`, `place`, `area`, `perimeter`, `source`, an `end` and an `internal` row per flavour and size | one device drawn by magic's device generator, and the shared diffusion of the hd cells |

The command copies each layout from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/` into `build/extract/` and runs magic there once, with the kit's `sky130A.magicrc`, for every cell and drawn device. magic writes its `.ext` files beside the cell it loads, so the copy is loaded and never the kit's file, and the run fails when magic's log does not show the copy being read. ext2spice splits diffusion shared by two devices between them. Each extracted device is matched to its generated device by the graph match on kind, W, L and connectivity of the structural check, and each side of a generated device takes the geometry of the extracted side on the same net, because magic's drain is often the generated source. A device that no isomorphism matches, or whose geometry differs between two isomorphisms, fails the command with its name.

Each stack flavour is drawn at its W and L, as is every flavour and size of the described cells' devices (`nf 1 m 1` and the generator's other defaults), and a drawn device whose two sides differ is refused. Its contacted side is the `end` row, which a stack takes at its supply-side and rail-side terminals and a single device at both. The `internal` row is the diffusion that the hd cells share between two series devices of the same class and width, where `nfet_01v8` and `nfet_01v8_lvt` form one class and `pfet_01v8` and `pfet_01v8_hvt` the other. Of every internal net that joins exactly two such devices by drain or source and nothing else, the area and perimeter found on most sides is taken, ties going to the smaller area, and the `source` column names the cells and nets. No hd cell uses the 5 V devices, so their internal row repeats the generator's side and says so.

| flavour | end (um2, um) | internal (um2, um) |
|---|---|---|
| `nfet_01v8`, `nfet_01v8_lvt`, W = 0.65 um | 0.1885, 1.88 | 0.08775, 0.92 (6 of 12 sides) |
| `pfet_01v8`, `pfet_01v8_hvt`, W = 1.0 um | 0.29, 2.58 | 0.135, 1.27 (4 of 6 sides) |
| `nfet_g5v0d10v5`, `pfet_g5v0d10v5`, W = 1.0 um, L = 0.5 um | 0.29, 2.58 | 0.29, 2.58 |

`pileguard extract` takes no configuration. It exits 0 when both tables are written and 2 when magic is missing, a layout is missing, a line of magic's netlist cannot be read, or a device cannot be matched, with one line naming the cause and both tables left as they were. A cell without rows in the cell table can be loaded, but its subcircuit is refused until the tables are written again. CI extracts both tables afresh and requires the committed bytes.

## Stack matrix

`pileguard stacks` builds off stacks of each flavour in `devices` at each depth of `stacks.depths`, and simulates every gate vector at each section, supply and stack temperature. The default temperatures are -40, 25 and 100 C, those of the cells study, because the factors move with temperature, and `configs/stack_temperatures.toml` adds 125 C. The 1.8 V devices take the sizes of the hd _1 cells (nfet W = 0.65 um, pfet W = 1.0 um, L = 0.15 um), and the 5 V devices W = 1.0 um and L = 0.5 um. An nfet stack has its top drain at the supply and its bottom source and bulk at 0 V. A pfet stack has its top source and n-well at the supply and its bottom drain at 0 V. Every outer terminal has its own zero-volt source. Each device carries the diffusion area and perimeter of `cells/sky130_fd_pr_diffusion.csv`, the contacted side of magic's generated device at the stack's two ends and the side that the hd cells share at its internal nodes (see Diffusion geometry).

Each stack at each vector has a supply of its own, which is switched on for its own op alone, and one deck per section holds every stack of one flavour (98 devices at depths 1 to 4). `deck.max_devices` caps the devices of one deck. A deck of every stack of a section powered at once did not converge at -40 C. Of the layouts with each vector powered alone, one deck per flavour was run against one deck per stack on the decks of tt at -40 C, on two workers with the pool's four retry levels, at commit 56931f1. One deck per flavour left 1 of 360 ops failing at every retry in 89 s, and one deck per stack 2 in 109 s. In the run of `pileguard stacks` on the default configuration at commit 56931f1, the 18 matrix decks took 3.5 to 21.6 s each in their first pass, and the study took 10 min 16 s on two workers. Of its 1169 s of deck time, 167 s went to the first pass of all 36 decks, 158 s to the retries of the matrix's ops at -40 C and 844 s to those of the convergence sample at -40 C.

`build/stacks/stacks.csv` is a long table like `states.csv`. A vector gives the gate levels from the supply side, so an nfet stack is all off at `0000` and a pfet stack at `1111`.

| quantity | meaning |
|---|---|
| `i_leak_a` | current from the supply-side terminals only: an nfet's top drain, a pfet's top source and n-well together |
| `i_supply_a` | a pfet stack's supply current, measured by the source that feeds its top source and n-well |
| `i_drain_a`, `i_source_a` | current of the drain and source terminal of the stack; `i_source_a` is the channel current, at the source end of the stack, whose junction has no bias |
| `i_bulk_a`, `i_well_a` | the nfet bulk current into 0 V, the pfet n-well current from the supply |
| `i_bulkK_a`, `i_wellK_a` | device K's share of it, device 1 at the supply side, each measured by a source of its own |
| `i_on_a` | the supply current of a stack with every device on, which conducts and has no Xs |
| `v_nodeK_v` | internal node K, counted from the supply side |
| `xs` | `n * I_1 / I_n` of a vector, the paper's equation 3 with W_tot = n W, I_1 being the single device's leakage |
| `s_n` | the all-off current over the single device's, the paper's S_xn (section 3.1) |
| `s_n_channel` | the same for the channel current, left without a value where a channel current is below resolution |
| `i_channel_a` | of an all-off stack, BSIM4's `id` of the device at the supply |
| `i_gidl_a`, `i_junction_a`, `i_impact_a` | of an all-off stack, the GIDL, junction and impact-ionisation current of the diffusions that the supply feeds directly |

The nfet bulk is not part of the leakage: it sits at 0 V, delivers no power, and returns part of the drain current of a deep stack. The pfet n-well is part of it. `build/stacks/paths.csv` and `report.txt` give, for each all-off stack, the supply current, the channel current, the body current in all and per device, S_n of the supply and of the channel current, and the voltage across the device at the channel end.

The all-off vector of every stack also prints BSIM4's own terms of each device (`id`, `igidl`, `igisl`, `ibd`, `ibs`, `isub`), and the single device of each flavour its gate terms once per section, which must read 0. `build/stacks/mechanism.csv` gives every device's terms. Where a junction of a device has at least 10 uV across it, the device's bulk source is held against `isub + igidl + igisl - ibd - ibs` of that device, within the larger of 100 aA and 1e-5 of the supply current. An nfet's bulk source sits at 0 V, and a miss fails the study. A pfet's n-well source sits at the supply, where a source reads in steps of 2^-58 A (section Leakage by mechanism), so a miss is a `miss:stack-well:` row that names the device. The four split terms are held against the rail reading (an nfet stack's bottom source and bulk, a pfet stack's bottom drain, all at 0 V) within the larger of 100 aA and 1% of the larger, as in the cells study. In the run of `pileguard stacks` at commit 56931f1 the split of the pfet_01v8 three-stack at tt, 1.80 V and 25 C missed the supply reading by 1.10 fA of 2470.68 fA at the stricter limit, and alone in a small deck at `reltol=1e-5` its top source and `id` lay within 0.6 aA, so the terms follow the op's last iterate. Note that `i_channel_a` is taken at the supply end and `i_source_a` of an nfet stack at its rail end, and both are kept. The report gives the split of every all-off stack in fA.

A channel or per-device body current is below resolution when its size is under the larger of 100 aA and 1e-5 of the stack's supply current, or when the voltage that sets it is under 10 uV (the least drain-source step along the stack for the channel, the larger junction bias for a device). Such a value is written raw with `below` in the `resolution` column, and no ratio, sum or diff move is formed from it. No S_n or Xs is formed from a supply current under 100 aA. A stack whose device at the channel end has under 160 uV across it is reported as starved, because its channel current then follows that voltage, not stacking.

The all-off vector of each stack deeper than one is judged for node order, as in figure 1 of the paper. Its node voltages must fall from the supply through node 1 to node n-1 and the rail. The order is judged where every step is at least 10 uV and the channel current is above 100 aA, the locked `[node_order]` limits of `configs/tolerances.toml`. Below either limit the solver decides the order, so the stack is reported as not judged, with its steps and current. `build/stacks/node_order.csv` holds each verdict with its steps.

The study also runs the all-off vector of every stack once more at `gmin=1e-21 itl1=10000 reltol=1e-5`, in the layout of the matrix, and holds each all-off leakage of the matrix to it within the locked `[convergence]` bound, 0.5% above 100 aA. The comparisons are in `build/stacks/convergence.csv`.

An op that no retry solves gives no values. Its vector is left out of the long table at that point, and every ratio that needs it is not formed there, which the report says. A miss is such an op of the matrix (`miss:stack-op:pfet_01v8_hvt/4/1111:tt_n40C_1v28`), a failed node order (`miss:stack-order:`), a sample point outside its bound or a sample op that converged in no retry (`miss:stack-convergence:`). The study writes each miss into `build/stacks/misses.txt` as a row for `signoff/pending` with its measured text, and exits 1. In the run of `pileguard stacks` at commit 57a64f3 on the default configuration, served from the decks of the run at 56931f1, the study named 68 misses: two ops of the matrix that failed at every retry (the all-off pfet_01v8_hvt four-stack at -40 C and 1.28 V, at tt and ss), 12 n-well sources of pfet_01v8_hvt stacks at 100 C that lay 1.0e-16 to 1.12e-15 A off their device's terms, and 54 points of the convergence sample, 26 of them ops at -40 C that converged in no retry and 28 outside the bound. `.ci/run` passes only when the misses of the default matrix are exactly the `miss:stack-` rows of `signoff/pending`.

`build/stacks/report.txt` gives, for each section, supply and temperature, the S_n of the supply and of the channel current and the Xs of every flavour and depth beside the paper's S_x2 < 1/8, S_x3 < 1/20 and S_x4 < 1/45, which are reported and are not pass marks. It also gives the current paths and the split of every all-off stack, the starved stacks, the node order verdicts and the ops without convergence. Each section has three figures, `nodes_SECTION.png` (node voltages of the deepest all-off stacks), `xs_SECTION.png` (Xs per vector, grouped by the number of on devices) and `sn_SECTION.png` (S_n of the supply and of the channel current against depth). The user guide page `doc/stacks.rst` describes them.

## Diff

`pileguard diff BEFORE.toml AFTER.toml` lays each file over `configs/default.toml`, runs the stack matrix and the cells study under both (`--study cells` or `--study stacks` runs one), and compares the two long tables. The keys whose lists changed, such as the supplies 1.80 and 1.28 V against 1.80 and 1.35 V, are paired value by value: a value in both lists with itself, then the rest one to one in the order the files list them. Every other key is joined as it is, with an outer join. A row without a partner, or with two, is listed and fails the diff. Each quantity is held to the locked `[diff]` tolerances of its class: a current within 1% or 1 fA, whichever is larger (a power likewise, with 1 fA times the supply), a voltage within 1 mV, a ratio within 1%. `build/diff/moved.csv` lists every moved quantity with both values, its change and the limit that decided it. Both configurations are checked whole, as every command checks its own, before any deck of either side runs. The diff accepts a configuration whose `gmin` breaks the characterisation rule, says so, and no such configuration can write Liberty, but its `lib_corners` are still checked by name and operating point. `--expect moved` makes a move the passing outcome, for a pair that must move.

`configs/diff/` holds ten pairs, and `make diff-pairs` runs them all and writes their tables into `doc/diff_pairs.rst`. The user guide page `doc/diff.rst` explains the pairing and gives each pair's results.

## Liberty

`pileguard lib` writes one library per corner of `lib_corners`, with the kit's cell names and LEF areas, pg pins, the function, input capacitance measured as charge over swing on the generated netlist, which holds the devices alone and none of the wiring of the kit's layout, one `leakage_power` group per input state with `related_pg_pin : VPWR` and the power from all supplies, and `cell_leakage_power` as the mean of the states. The libraries carry no timing tables yet. No library is written at ff_100C_1v95 or ss_100C_1v60 yet. The leakage table covers both, but their libraries stay out until the kit comparison decides them, and that comparison is not built (`unbuilt:kit-comparison` on `signoff/pending`, whose reason names the two corners). The states of the written tt_025C_1v80 library already lie farther from the shipped hd leakage_power, at the median, than the specification's 25% bound and the 50% class bound. signoff still runs the twin and playback checks at both hot corners. The committed samples in `lib/` are copies of `build/lib/` made by `make samples`, and signoff's `rebuilt` check holds them equal.

## Twin check

signoff simulates the generated netlists, so it cannot see a wrong width or length in them. `pileguard bench twin` is a signoff command bench that catches such a fault. It reads the corner from `$SIGNOFF_CORNER`, `$SIGNOFF_VDD` and `$SIGNOFF_TEMP`, includes `$SIGNOFF_HEADER` (models, options, temperature) and `$SIGNOFF_NETLIST` (the generated cells), and simulates every state of every cell twice: once in the generated cell and once in magic's netlist of the kit's layout of the same cell. The decks hold the generated and the kit instance of as many cells as fit under `deck.max_instances` (with 8, two decks of four and two cells), each instance powered for its own states alone and set to each state by `alter` of its own input sources, and a deck above the cap is refused before any run. The bench extracts the layouts of the netlist's cells in one magic run in its own folder (`twin/layouts/`), and refuses a netlist that does not hold the kit's devices by kind, W, L and connectivity. The generated cell takes its geometry from the committed table and the kit's side takes it from the layout afresh, so a wrong area or a swapped drain and source fails the bound. Swapping the `ad` and `as`, and `pd` and `ps`, of nand4_1's A pfet makes state 1111 read 5473 fA against the kit's 4065 fA at ss, 1.60 V and 100 C, 6.92 times the bound (`tests/test_twin.py::test_swapped_pfet_diffusion_fails_the_bound`, run at commit 20def02). Both carry the kit's name, and ngspice keeps the first of two subcircuits of one name, so the kit's subcircuits are renamed with a `kit_` prefix as the deck is written. A redefinition in the log fails the run. Every string that reaches the deck is checked first: each path must be a file without a space or quote, the supply and temperature must be numbers within the kit's range, and every subcircuit of the netlist must be a described cell with the kit's ports.

Each state's leakage (VPWR plus VPB) of the generated cell is compared with the kit cell's, and its error is divided by the locked `[twin]` bound, 5% of the kit's current or 10 fA, whichever is larger. The bench prints the worst state of each cell and then `twin_worst`, the greatest of these ratios, which the spec row `acc_twin` holds to at most 1 at all four corners of the limits. `twin.csv` in signoff's folder `build/signoff/pileguard/spec/twin/CORNER/twin/` gives every state with both currents, its ratio and the term that set the bound. The bench exits 0 once it has printed the figure, 1 when a deck fails, and 2 when an input is refused. In the signoff run of `bash .ci/run` at commit 9c6f179 (configuration default, SHA-256 `0ef8f40c40116125169300269ebb0be326afda88246559b83960a7ccc12ac2b1`), `twin_worst` was 0.0153 at tt_025C_1v80 (a21oi_1 at 110, 121.18 against 121.03 fA), 0.0095 at tt_025C_1v28 (o211ai_1 at 1110), 0.0008 at ff_100C_1v95 (nand4_1 at 0000) and 0.0012 at ss_100C_1v60 (nor3_1 at 101). Each corner ran two decks of 8 and 4 instances and took 4.4 to 6.8 s.

The planted fault `tests/faults/nand4_long_l.patch` doubles the length of the nand4_1 pull-down device on input A in the generated cell, and its `[[fault]]` expects `acc_twin` to fail. In the fault run of the same signoff, state 0111 was the worst of nand4_1 at every corner:

| corner | generated (fA) | kit (fA) | error over bound |
|---|---|---|---|
| tt_025C_1v80 | 117.1 | 113.9 | 0.32 |
| tt_025C_1v28 | 89.50 | 69.13 | 2.04 |
| ff_100C_1v95 | 14584 | 39938 | 12.70 |
| ss_100C_1v60 | 5125 | 4226 | 4.26 |

The generated cell with the longer device leaks 63% less than the kit's at ff_100C_1v95 and more at the other three corners, and the fault is caught at three of the four.

## Playback

`pileguard bench playback` checks the leakage table that `pileguard table` writes against fresh simulations at points the table never saw. It is a signoff command bench with the inputs of the twin check, and it also reads the corner's model section from `$SIGNOFF_PROCESS`. It reads `build/table/table.csv` under the project's root, takes the table of that section, and plays back every state of every cell in `$SIGNOFF_NETLIST` at the points of `table.playback_points`. These are the point one third of the way through every grid interval, in supply and in temperature at once, and `playback.draws` points drawn over the grid with `playback.seed` (16 and 1 in `configs/default.toml`).

The decks are built differently from the table's. Each cell has a deck of its own with one instance, zero-volt sources on its VPWR, VPB, VGND and VNB, and one voltage source per input. The control block steps the temperature, then the supply, then every input state by `alter` of the input sources, and runs `op` at each. Every input is set again after each supply step, because an input at 1 sits at the supply. The decks run one after another, each in its own folder under `playback/` in signoff's folder of the corner, and neither the cache nor `build/runs/` is used, because signoff runs the four corners at once.

Each state's leakage (VPWR plus VPB) is compared with the table's value at the same point under two locked bounds of `configs/tolerances.toml`. Each figure is the greatest error over its bound, and its spec row holds it to at most 1 at every corner.

| figure | bound | spec row |
|---|---|---|
| `playback_worst` | `[playback]`, 5% of the table's current or 1 pA, whichever is larger (the specification's bound) | `acc_playback` |
| `playback_fine_worst` | `[playback_fine]`, 5% or 10 fA | `acc_playback_fine` |

A comparison is not judged where the table forms no value at the point, or where the state's supply and rail readings put it below resolution, as in the cells study. The 1 pA floor decides most judged comparisons of the specification's bound (9732 of 10369 at tt in the run below), so the finer bound is the one that judges the table. The bench prints a line as each deck finishes, with the cell's comparisons not judged and its worst ratio under each bound and the term that set it. It then prints how many comparisons were not judged and why, how many each term of each bound decided, the worst comparison of each bound, and last the two figures. `playback.csv` gives every comparison with the simulated, rail and tabled currents, the resolution, and the ratio and deciding term under each bound, or the reason it was not judged.

| exit status | meaning |
|---|---|
| 0 | every deck ran and both figures were printed |
| 1 | a deck failed, an output lay more than 10% of the supply from its logic level, or no comparison was judged |
| 2 | refused before any deck ran: a signoff input is missing or garbled, the table is missing, garbled or incomplete, the table lacks the section, or it lacks a cell of the netlist or one of its states |

A refused table is named with the advice to run `pileguard table`, and `make signoff` and `.ci/run` write the table before signoff runs.

The figures below come from the signoff run at commit f4041cb, on the table that `pileguard table` wrote at commit 5570646 (configuration default, SHA-256 `0ef8f40c40116125169300269ebb0be326afda88246559b83960a7ccc12ac2b1`), whose grids are 10 supplies by 22 temperatures at tt, by 25 at ff and by 19 at ss. Both tt corners play back the same tt table at the same points, so their figures are the same. Every corner met both rows.

| corner | points | comparisons | not judged | `playback_worst` | decided by 5% and by 1 pA | `playback_fine_worst` | decided by 5% and by 10 fA | time printed by the bench |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 205 | 11070 | 701 | 0.294 | 637 and 9732 | 0.575 | 7877 and 2492 | 38.4 s |
| tt_025C_1v28 | 205 | 11070 | 701 | 0.294 | 637 and 9732 | 0.575 | 7877 and 2492 | 37.2 s |
| ff_100C_1v95 | 232 | 12528 | 936 | 0.296 | 1339 and 10253 | 0.582 | 8442 and 3150 | 39.4 s |
| ss_100C_1v60 | 178 | 9612 | 687 | 0.331 | 147 and 8778 | 0.582 | 6662 and 2263 | 36.9 s |

The worst comparisons under the finer bound were nor3_1 at 111 at tt (1.48 V, 68.75 C, 272.6 fA simulated against 280.7 fA in the table), nor3_1 at 101 at ff (1.85 V, 84.38 C, 5347 against 5507 fA) and nor3_1 at 101 at ss (1.48 V, 68.75 C, 200.8 against 206.8 fA). All three lie one third through a grid interval.

The planted fault `tests/faults/table_axes_swapped.patch` exchanges the supply and temperature fractions in the table's interpolation, and its `[[fault]]` expects `acc_playback_fine` to fail. In the fault run of the same signoff, `playback_worst` was 9.07 at both tt corners, 7.58 at ff_100C_1v95 and 8.04 at ss_100C_1v60, and `playback_fine_worst` 18.31, 18.13 and 17.84, each at a drawn point. Only the drawn points catch it. At a point one third through both intervals the two fractions agree to the ten digits that a deck writes, so the exchange reads the same value there. In the fault run the table's value at the comparisons of such points moved by at most 5e-8 of itself and missed no bound, while 429 of the 692 judged comparisons at drawn points at tt missed the finer bound.

## Checks and CI

`bash .ci/run` installs the Python environment, extracts the diffusion tables and requires the committed bytes, runs `make test`, builds the libraries afresh and requires the n-well misses of the mechanism decks to be exactly the `miss:bulk-vpb:` rows of `signoff/pending`, runs the default stack matrix twice (its misses must be exactly the `miss:stack-` rows), fits the stacking factors with `pileguard elw fit` from the cache, runs the leakage table twice (each second run wholly from the cache, which must write the same bytes), runs the diff of 25 C against 100 C on the default cells with `--expect moved`, runs `signoff run signoff/pileguard.toml` whole, prints `signoff/pending`, and fails when signoff fails or an accuracy row (`acc_*`) stands on the pending list. It needs the machine's magic, ngspice, OpenSTA, Yosys and signoff.

Design decisions and the faults found before the first line was written are in `doc/design_review.rst`.
