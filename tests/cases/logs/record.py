# Recorder of the ngspice logs in this folder
import sys
import tempfile
from pathlib import Path

from pileguard import cells, config, kit, ngspice, states

HERE = Path(__file__).resolve().parent
POINT = {"sections": ["tt"], "temperatures": [25], "supplies": ["nominal"]}


def deck_of(settings, cell_names, copies):
    chosen = cells.load_cells(cell_names)
    instances = []
    for _ in range(copies):
        for cell in chosen:
            for vector in cell.vectors():
                instances.append(states.cell_instance(f"i{len(instances)}", cell, vector))
    instances += [states.device_instance(f"r{k}", *size) for k, size in enumerate(states.reference_sizes(chosen))]
    return states.leakage_deck(settings, "tt", chosen, 0, instances)


def record(name, text, expected):
    with tempfile.TemporaryDirectory() as folder:
        try:
            ngspice.run(text, expected, folder)
            verdict = "passes"
        except ngspice.RunError as error:
            verdict = f"fails: {str(error)[:100]}"
        (HERE / name).write_text((Path(folder) / "ngspice.log").read_text())
    print(f"{name}: {verdict}")


# Run from the project's root with PYTHONPATH=.
def main():
    nominal = config.load(overrides=POINT)

    # Good run of nand2_1 at tt, 25 C, 1.8 V
    good = deck_of(nominal, ["nand2_1"], 1)
    record("nand2_1_tt_25C_1v80.out", good.text, good.expected)

    # The kit's nand2_1 beside the generated one of the same name
    clash = good.text.replace("* Supply", kit.kit_cell_text("nand2_1") + "* Supply", 1)
    record("nand2_1_redefinition.out", clash, good.expected)

    # 54 states at tight tolerances, which fall back to a transient operating point
    tight = config.load(overrides={**POINT, "options": "gmin=1e-18 abstol=1e-18 reltol=1e-6"})
    fallback = deck_of(tight, ["inv_1", "nand2_1"], 9)
    record("states_x9_transient_op.out", fallback.text, fallback.expected)
    return 0


if __name__ == "__main__":
    sys.exit(main())
