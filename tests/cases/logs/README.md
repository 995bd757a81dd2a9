# Recorded ngspice logs

Each `.out` file here is the log of one ngspice 45 run of a deck that the package builds. Two kinds are kept.

- The logs of today's decks are ngspice's own log file (`ngspice -b -o ngspice.log`), in which every stepping note stands in order after the `pg op` line of the operating point that it belongs to. `record.py` in this folder writes them. Run `PYTHONPATH=. .venv/bin/python tests/cases/logs/record.py` from the project's root to record them again, or name a group (`blocks`, `ops` or `made_up`) to write only that one.
- The older logs are the combined standard output and standard error of one run, with standard error after standard output, so their stepping notes stand after the last `pg` line whichever operating point they belong to. They were recorded from decks of earlier commits, which `record.py` no longer builds, and they are kept as they are for the parser's tests of those forms.

| log | deck | recorded | expected verdict |
|---|---|---|---|
| `nand2_1_block_tt_25C_1v80.out` | nand2_1, every state, and its reference devices at tt, 25 C, 1.8 V, one `print` command per op | `record.py blocks`, at commit 19bfcad with `gmin=1e-18 itl1=10000 reltol=2e-3` | passes |
| `cells_tt_op_failed.out` | the six default cells at tt and the default points, cut as described below | `record.py ops`, at commit 19bfcad with `gmin=1e-18 itl1=10000 reltol=2e-3` | fails: the op of block `p1_s37` falls back to a transient operating point, and the blocks beside it keep their values |
| `nand2_1_tt_25C_1v80.out` | nand2_1, every state, and its reference devices at tt, 25 C, 1.8 V, one line per value | older form, commit 73cbf9c | passes |
| `nand2_1_redefinition.out` | the same deck with the kit's nand2_1 beside the generated cell of the same name | older form, commit 73cbf9c | fails: subcircuit redefinition |
| `states_x9_transient_op.out` | nine copies of every state of inv_1 and nand2_1 (54 states) at `abstol=1e-18 reltol=1e-6` | older form, commit 73cbf9c | fails: gmin and source stepping, then a transient operating point, with exit status 0 |
| `stacks_ss_reltol_1e-5.out` | the default stack matrix at ss (`stacks-ss-0`, 588 devices, 25 C, 1.80 and 1.28 V) at `gmin=1e-18 reltol=1e-5` | older form, commit c0e6c35 | fails: dynamic gmin stepping fails, and true gmin stepping then completes |

The whole run of `cells_tt_op_failed.out` printed 324 blocks. `record.py` keeps the lines before the first op and, for each op that fell back to a transient operating point, that block and the blocks on either side of it, which leaves `p1_s36`, `p1_s37` and `p1_s38`.

`stacks_ss_reltol_1e-5.out` was recorded from the stack deck of commit c0e6c35, before each device's body had a zero-volt source of its own. The deck of today converges at the same options by dynamic gmin stepping, so the log cannot be recorded again. The file is trimmed: the whole log held 1922 lines (75.6 kB), and the committed file keeps every line except the `pg` lines of instances other than `s0` (nfet_01v8/1 at 0) and `s179` (pfet_g5v0d10v5/4 at 1111), which leaves 44 lines and the 18 keys that the test expects. When the same deck was run with unbuffered output (`stdbuf -o0 -e0`, both streams into one file), its four stepping notes came before the first `pg` line, so they belong to the op at 25 C and 1.80 V.

## Made-up logs

The logs whose names begin with `made_up_` were not produced by ngspice. `record.py made_up` writes each of them from the trimmed stack log by replacing its four stepping notes with the sequence below, in the wording that ngspice 45 uses. Each must fail, as the recorded log itself must.

| log | stepping notes after the last `pg` line | expected verdict |
|---|---|---|
| `made_up_true_gmin_failed.out` | dynamic gmin stepping fails, true gmin stepping fails, source stepping completes | fails: dynamic and true gmin stepping failed |
| `made_up_source_stepping_failed.out` | dynamic gmin stepping fails, true gmin stepping fails, source stepping fails | fails: true gmin and source stepping failed |
| `made_up_dynamic_gmin_failed_alone.out` | dynamic gmin stepping fails, and nothing follows | fails: dynamic gmin stepping failed |
| `made_up_two_dynamic_failures_one_completion.out` | one op recovered by true gmin stepping, then a second dynamic gmin failure with nothing after it | fails: dynamic gmin stepping failed, twice |
