# Recorded ngspice logs

Each `.out` file is the combined standard output and standard error of one ngspice 45 run, written by `record.py` in this folder from decks that the package builds. Run `PYTHONPATH=. .venv/bin/python tests/cases/logs/record.py` from the project's root to record them again.

| log | deck | expected verdict |
|---|---|---|
| `nand2_1_tt_25C_1v80.out` | nand2_1, every state, and its reference devices at tt, 25 C, 1.8 V | passes |
| `nand2_1_redefinition.out` | the same deck with the kit's nand2_1 beside the generated cell of the same name | fails: subcircuit redefinition |
| `states_x9_transient_op.out` | nine copies of every state of inv_1 and nand2_1 (54 states) at `abstol=1e-18 reltol=1e-6` | fails: gmin and source stepping, then a transient operating point, with exit status 0 |
