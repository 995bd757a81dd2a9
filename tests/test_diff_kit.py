# Diff against magic's netlist of the kit's layout
import time

import pytest

from pileguard import cli, config, decks, diffdoc, extract, kit, modelfile, ngspice, pool
from pileguard.diff import COMPARED_COLUMNS

CELL = "nand2_1"
VECTOR = "00"
# The kit's cell must give the bench's state leakage within this share at each section
BOUND = 0.02
# The tt to ff move must exceed the bound this many times over, so that a swapped pair of sections fails
SWAP_MARGIN = 10
# Nodes of the kit's ports in state 00; every supply and ground terminal has its own zero-volt source
NODES = {"A": "0", "B": "0", "VGND": "vgnd", "VNB": "vnb", "VPB": "vpb", "VPWR": "vpwr", "Y": "y"}


def read_compared(path):
    """A table written by the diff, read as the user guide's tables are."""
    frame = diffdoc.read_table(path, COMPARED_COLUMNS)
    assert list(frame.columns) == COMPARED_COLUMNS, f"{path.name} has columns {list(frame.columns)}"
    return frame


def kit_deck(section, supply, temp, model_file, options, layouts):
    """One instance of the kit's nand2_1 at state 00, as magic extracts it from the kit's layout with the diffusion
    geometry of its devices, printing the current that VPWR and VPB deliver."""
    extracted, _ = extract.extract([CELL], layouts)
    subckt = "\n".join(line for line in extracted[CELL].text.splitlines() if line.strip() and not line.startswith("*"))
    ports = subckt.split("\n", 1)[0].split()[2:]
    assert sorted(ports) == sorted(NODES), f"the kit's {CELL} has ports {ports}"
    lines = [f"* kit {CELL} state {VECTOR}, section {section}",
             modelfile.section_text(model_file, section),
             f".options {options}",
             "",
             subckt,
             f"vsup sup 0 dc {decks.number(supply)}",
             "vvpwr sup vpwr dc 0",
             "vvpb sup vpb dc 0",
             "vvgnd vgnd 0 dc 0",
             "vvnb vnb 0 dc 0",
             f"xcell {' '.join(NODES[port] for port in ports)} {kit.full_name(CELL)}",
             f".temp {decks.number(temp)}",
             "",
             ".control",
             f"option temp={decks.number(temp)}",
             "op",
             *decks.printed("i_vpwr_a", "i(vvpwr)"),
             *decks.printed("i_vpb_a", "i(vvpb)"),
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def test_tt_to_ff_leakage_matches_kit_netlist(project_copy, capsys):
    start = time.monotonic()
    cases = project_copy / "tests" / "cases" / "configs"
    before, after = cases / "diff_tt.toml", cases / "diff_ff.toml"

    # Run the diff of the two sections on the cells study
    status = cli.main(["diff", str(before), str(after), "--study", "cells"])
    with capsys.disabled():
        print(f"\ndiff tt against ff on the cells study: exit status {status} after {time.monotonic() - start:.1f} s")
    assert status == 1
    unpaired = [line for line in (project_copy / "build" / "diff" / "unpaired.csv").read_text().splitlines()
                if not line.startswith("# ")]
    assert len(unpaired) == 1, f"the diff left {len(unpaired) - 1} rows unpaired"

    # Take the moved leakage of state 00
    moved = read_compared(project_copy / "build" / "diff" / "moved.csv")
    rows = moved[(moved.study == "cell") & (moved.subject == CELL) & (moved.vector == VECTOR)
                 & (moved.quantity == "i_leak_a")]
    assert len(rows) == 1, f"{len(rows)} moved i_leak_a rows of {CELL} {VECTOR}"
    row = rows.iloc[0]
    assert (row.section_before, row.section_after) == ("tt", "ff")
    assert (row.supply_before_v, row.supply_after_v) == (pytest.approx(1.8), pytest.approx(1.8))
    assert (row.temp_before_c, row.temp_after_c) == (25, 25)
    bench = {"tt": float(row.before), "ff": float(row.after)}

    # Check that both sides ran under the default model file, options and .spiceinit
    default = config.load()
    for path in (before, after):
        side = config.load([path], characterisation=False)
        assert (side.model_file, side.options, side.spiceinit()) == \
            (default.model_file, default.options, ngspice.SPICEINIT)

    # Run the kit's nand2_1 alone at each section, one thread per deck
    sections = ("tt", "ff")
    kit_decks = [decks.Deck(f"kit-{CELL}-{section}",
                            kit_deck(section, row.supply_before_v, row.temp_before_c, default.model_file,
                                     default.options, project_copy / "build" / "layouts"),
                            ("i_vpwr_a", "i_vpb_a"), ngspice.SPICEINIT)
                 for section in sections]
    with capsys.disabled():
        outcomes = pool.run_decks(kit_decks, workers=2, label="kit")
    measured = {}
    for section, outcome in zip(sections, outcomes):
        values = outcome.values
        measured[section] = values["i_vpwr_a"] + values["i_vpb_a"]
        with capsys.disabled():
            print(f"{CELL} {VECTOR} at {section}, 1.8 V, 25 C: bench {bench[section] * 1e15:.6g} fA, kit "
                  f"{measured[section] * 1e15:.6g} fA (VPWR {values['i_vpwr_a'] * 1e15:.6g} fA, VPB "
                  f"{values['i_vpb_a'] * 1e15:.6g} fA), {100 * (measured[section] / bench[section] - 1):+.3f}%")

    # Compare each section with the bench
    for section in ("tt", "ff"):
        assert measured[section] == pytest.approx(bench[section], rel=BOUND, abs=0), \
            f"{section}: kit {measured[section]:.6g} A against bench {bench[section]:.6g} A"

    # Check that the move dwarfs the bound, so that swapped sections would fail above
    change = abs(bench["ff"] - bench["tt"]) / bench["tt"]
    with capsys.disabled():
        print(f"move tt to ff {100 * change:.1f}%, at least {100 * SWAP_MARGIN * BOUND:g}% needed; "
              f"test took {time.monotonic() - start:.1f} s")
    assert change > SWAP_MARGIN * BOUND
