# Recorder of the ngspice logs in this folder
import re
import sys
import tempfile
from pathlib import Path

from pileguard import cells, config, ngspice, states

HERE = Path(__file__).resolve().parent
POINT = {"sections": ["tt"], "temperatures": [25], "supplies": ["nominal"]}

# Stepping notes of ngspice 45, as its standard error prints them after every pg line
START_DYNAMIC = "Note: Starting dynamic gmin stepping"
DYNAMIC_FAILED = "Warning: Dynamic gmin stepping failed"
START_TRUE = "Note: Starting true gmin stepping"
TRUE_COMPLETED = "Note: True gmin stepping completed"
TRUE_FAILED = "Warning: True gmin stepping failed"
START_SOURCE = "Note: Starting source stepping"
SOURCE_COMPLETED = "Note: Source stepping completed"
SOURCE_FAILED = "Warning: source stepping failed"
RECORDED = [START_DYNAMIC, DYNAMIC_FAILED, START_TRUE, TRUE_COMPLETED]

# Made-up sequences that must fail, each written over the recorded notes of the stack log
MADE_UP = {
    "made_up_true_gmin_failed": [START_DYNAMIC, DYNAMIC_FAILED, START_TRUE, TRUE_FAILED, START_SOURCE,
                                 SOURCE_COMPLETED],
    "made_up_source_stepping_failed": [START_DYNAMIC, DYNAMIC_FAILED, START_TRUE, TRUE_FAILED, START_SOURCE,
                                       SOURCE_FAILED],
    "made_up_dynamic_gmin_failed_alone": [START_DYNAMIC, DYNAMIC_FAILED],
    "made_up_two_dynamic_failures_one_completion": [START_DYNAMIC, DYNAMIC_FAILED, START_TRUE, TRUE_COMPLETED,
                                                    START_DYNAMIC, DYNAMIC_FAILED],
}


def deck_of(settings, cell_names):
    chosen = cells.load_cells(cell_names)
    instances = states.chunk_instances(chosen, states.reference_sizes(chosen))
    return states.leakage_deck(settings, "tt", chosen, 0, instances)


def record(target, text, expected, init, blocks=()):
    with tempfile.TemporaryDirectory() as folder:
        try:
            ngspice.run(text, expected, folder, init, blocks)
            verdict = "passes"
        except ngspice.RunError as error:
            verdict = f"fails: {str(error)[:100]}"
        target.write_text((Path(folder) / "ngspice.log").read_text())
    print(f"{target.name}: {verdict}")


def record_ops():
    # The six cells at tt and the default points, where the op of one cold state fails
    default = config.load()
    deck = deck_of(default, list(default.cells))
    target = HERE / "cells_tt_op_failed.out"
    record(target, deck.text, deck.expected, deck.init, deck.blocks)

    # Keep the lines before the first op and the blocks next to each failed op, dropping the rest of 324 blocks
    text = target.read_text()
    head, *parts = re.split(r'(?m)^(?=pg op )', text)
    failed = [k for k, part in enumerate(parts) if re.search(r"(?m)^Note: Transient op started", part)]
    kept = sorted({k + step for k in failed for step in (-1, 0, 1) if 0 <= k + step < len(parts)})
    target.write_text(head + "".join(parts[k] for k in kept))
    names = [part.split()[2] for part in (parts[k] for k in kept)]
    print(f"{target.name}: kept blocks {', '.join(names)}")


def write_made_up():
    # Write each made-up sequence over the recorded notes of the stack log
    text = (HERE / "stacks_ss_reltol_1e-5.out").read_text()
    recorded = "\n".join(RECORDED) + "\n"
    if not text.endswith(recorded):
        raise SystemExit(f"record.py: stacks_ss_reltol_1e-5.out does not end with the notes {RECORDED}")
    for name, notes in MADE_UP.items():
        (HERE / f"{name}.out").write_text(text[:-len(recorded)] + "\n".join(notes) + "\n")
        print(f"{name}.out: written")


def record_blocks():
    # Good run of nand2_1 at tt, 25 C, 1.8 V, whose values one print command writes
    good = deck_of(config.load(overrides=POINT), ["nand2_1"])
    record(HERE / "nand2_1_block_tt_25C_1v80.out", good.text, good.expected, good.init, good.blocks)


GROUPS = {"blocks": record_blocks, "ops": record_ops, "made_up": write_made_up}


# Run from the project's root with PYTHONPATH=., naming the groups to record (all when none is named)
def main(names):
    unknown = sorted(set(names) - set(GROUPS))
    if unknown:
        print(f"record.py: no group {unknown[0]!r}; the groups are {', '.join(GROUPS)}", file=sys.stderr)
        return 2
    for name in names or GROUPS:
        GROUPS[name]()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
