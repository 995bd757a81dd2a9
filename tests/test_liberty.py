# Liberty writer
import re

import pytest
from liberty.parser import parse_liberty

from pileguard import cells, kit, liberty, pincap, results
from pileguard.config import ConfigError

CORNER = {"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25}
DIGEST = "0" * 64


def capacitance_table(chosen, farads=2.0e-15):
    rows = [results.row(pincap.STUDY, f"{cell.name}/{pin}", "0", "tt", 1.8, 25, "c_in_f", farads)
            for cell in chosen for pin in cell.inputs]
    return results.table(rows)


def written(quick_run):
    _, chosen, frame, _ = quick_run
    text = liberty.library_text(CORNER, chosen, frame, capacitance_table(chosen), "a test", DIGEST)
    return chosen, frame, parse_liberty(text)


def test_states_in_nanowatts(quick_run):
    chosen, frame, library = written(quick_run)
    nand2 = library.get_group("cell", "sky130_fd_sc_hd__nand2_1")
    groups = {group["when"].value: group["value"] for group in nand2.get_groups("leakage_power")}
    assert sorted(groups) == ["!A&!B", "!A&B", "A&!B", "A&B"]

    # Each state's value is its p_leak_w in nW, and the cell's figure is their mean
    state = frame[(frame.subject == "nand2_1") & (frame.quantity == "p_leak_w")].set_index("vector")["value"]
    for vector, when in zip(["00", "01", "10", "11"], ["!A&!B", "!A&B", "A&!B", "A&B"]):
        assert groups[when] == pytest.approx(state[vector] / 1e-9, rel=1e-5)
    assert nand2["cell_leakage_power"] == pytest.approx(sum(state) / 4 / 1e-9, rel=1e-5)


def test_one_group_per_state_on_vpwr(quick_run):
    chosen, _, library = written(quick_run)
    for cell in chosen:
        group = library.get_group("cell", cell.full)
        powers = group.get_groups("leakage_power")
        assert len(powers) == 2 ** len(cell.inputs)
        assert {power["related_pg_pin"].value for power in powers} == {"VPWR"}
        assert group["area"] == pytest.approx(kit.cell_area(cell.name))


def test_missing_state_refused(quick_run):
    _, chosen, frame, _ = quick_run
    short = frame[~((frame.subject == "nand2_1") & (frame.vector == "10"))]
    with pytest.raises(ConfigError, match="state 10"):
        liberty.library_text(CORNER, chosen, short, capacitance_table(chosen), "a test", DIGEST)


def test_missing_capacitance_refused(quick_run):
    _, chosen, frame, _ = quick_run
    table = capacitance_table(chosen)
    with pytest.raises(ConfigError, match="pin B"):
        liberty.library_text(CORNER, chosen, frame, table[table.subject != "nand2_1/B"], "a test", DIGEST)


def test_side_state_sensitises():
    nand2, inv = cells.load_cells(["nand2_1", "inv_1"])
    assert pincap.side_state(nand2, "A") == {"A": 0, "B": 1}
    assert pincap.side_state(nand2, "B") == {"A": 1, "B": 0}
    assert pincap.side_state(inv, "A") == {"A": 0}


def test_pg_pin_types(quick_run):
    chosen, _, library = written(quick_run)
    for cell in chosen:
        pins = library.get_group("cell", cell.full).get_groups("pg_pin")
        types = {pin.args[0].value: pin["pg_type"].value for pin in pins}
        assert len(pins) == len(types) == 4
        print(f"{cell.full}: {types}")
        assert types == {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}


def test_when_strings_cover_every_state_once_at_its_simulated_level(quick_run):
    chosen, frame, library = written(quick_run)
    assert {cell.name for cell in chosen} >= {"nand4_1", "nor3_1", "a21oi_1", "o211ai_1"}
    for cell in chosen:
        whens = [group["when"].value for group in library.get_group("cell", cell.full).get_groups("leakage_power")]
        function = cells.parse_function(cell.function)
        outputs = frame[(frame.subject == cell.name) & (frame.quantity == "v_out_v")].set_index("vector")["value"]
        for vector in cell.vectors():
            levels = cell.levels(vector)
            matched = [when for when in whens if cells.evaluate(cells.parse_function(when), levels)]
            assert len(matched) == 1, f"{cell.name} {vector} matches {matched}"

            # The simulated output lies at the rail that the function gives
            level = cells.evaluate(function, levels)
            assert abs(outputs[vector] - level * CORNER["vdd"]) < 0.1 * CORNER["vdd"], (cell.name, vector, outputs[vector])
        print(f"{cell.name}: {len(whens)} when strings, each state matched once")


@pytest.mark.parametrize("watts", [0.0, -1.2e-19])
def test_leakage_of_zero_or_less_refused(quick_run, watts):
    _, chosen, frame, _ = quick_run
    frame = frame.copy()
    at = (frame.subject == "nand2_1") & (frame.vector == "11") & (frame.quantity == "p_leak_w")
    assert at.sum() == 1
    frame.loc[at, "value"] = watts
    with pytest.raises(ConfigError, match="nand2_1 state 11 reads .* below resolution"):
        liberty.library_text(CORNER, chosen, frame, capacitance_table(chosen), "a test", DIGEST)


# Farads of each unit name that capacitive_load_unit may take
UNIT_FARADS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}


def test_pin_capacitance_in_the_written_load_unit():
    # Give nand2_1 made-up state powers and a capacitance of its own to each pin
    [nand2] = cells.load_cells(["nand2_1"])
    farads = {"A": 1.7e-15, "B": 2.3e-15}
    states = results.table([results.row("cells", "nand2_1", vector, "tt", 1.8, 25, "p_leak_w", 1e-11 * (k + 1))
                            for k, vector in enumerate(nand2.vectors())])
    capacitance = results.table([results.row(pincap.STUDY, f"nand2_1/{pin}", "0", "tt", 1.8, 25, "c_in_f", value)
                                 for pin, value in farads.items()])
    text = liberty.library_text(CORNER, [nand2], states, capacitance, "a test", DIGEST)

    # Read the load unit and each pin's capacitance back from the written text
    [(scale, unit)] = re.findall(r'(?m)^\s*capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*"(\w+)"\s*\)\s*;', text)
    unit_farads = float(scale) * UNIT_FARADS[unit.lower()]
    pins = parse_liberty(text).get_group("cell", nand2.full).get_groups("pin")
    written = {pin.args[0].value: pin["capacitance"] for pin in pins if pin["direction"].value == "input"}
    print(f"capacitive_load_unit ({scale}, {unit}), pin capacitances {written}")
    assert set(written) == set(farads)
    for pin, value in farads.items():
        assert written[pin] == pytest.approx(value / unit_farads, rel=1e-5), pin
