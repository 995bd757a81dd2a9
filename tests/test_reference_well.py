# Well current of the reference pfet
import math
import string
from dataclasses import dataclass
from pathlib import Path

import pytest

from pileguard import config, decks, ngspice

CASES = Path(__file__).resolve().parent / "cases"
DECK = CASES / "decks" / "reference_pfet_well.sp"
SETTINGS = CASES / "configs" / "reference_well.toml"

MODEL = "sky130_fd_pr__pfet_01v8_hvt"
SIZE = "w=1 l=0.15"
# Drain biases from 0 to 1.8 V in steps of 0.1 V, labelled d00 to d18 by tenths of a volt
BIASES = {f"d{tenths:02d}": tenths / 10 for tenths in range(19)}
# Drain and source area and perimeter of the probe g00, a 0.26 um diffusion on either side of the 1.0 um gate.
# The other probes give 0, as the kit's subcircuit and hd SPICE leave them, written out because every deck is
# scanned for all four values.
GEOMETRY = "ad=0.26 as=0.26 pd=2.52 ps=2.52"
NO_AREA = "ad=0 as=0 pd=0 ps=0"
TERMINALS = ("i_well_a", "i_source_a", "i_drain_a", "i_gate_a")
DEVICE = ("igidl", "igisl", "ibd", "ibs", "isub", "id")
# Sign of each device current in the current that flows from the well source into the n-well.
# BSIM4 returns the currents of a pfet as those of an nfet of mirrored voltages. The current into its bulk is then
# ibd + ibs - igidl - igisl - isub, and a pfet's terminal current is that times -1. The run confirms the signs of
# igidl and ibd only, because igisl, ibs and isub stay below the floor at every drain bias.
WELL_SIGNS = {"igidl": 1, "igisl": 1, "isub": 1, "ibd": -1, "ibs": -1}
# Floor of every current comparison. A branch current of these decks is resolved to a few tens of aA, which
# test_terminal_currents_balance holds below this floor in the same run.
FLOOR = 1e-16


@dataclass(frozen=True)
class Probe:
    label: str
    drain_v: float
    lines: list
    probes: dict


def probe(label, drain_v, geometry=NO_AREA):
    """One off pfet with its drain at drain_v and its own zero-volt source on the source, gate and n-well."""
    device = f"@m.x{label}.m{MODEL}"
    lines = [f"* {label}: drain at {drain_v:g} V, {geometry}",
             f"v{label}_well sup {label}_w dc 0",
             f"v{label}_src sup {label}_s dc 0",
             f"v{label}_gate sup {label}_g dc 0",
             f"v{label}_drn {label}_d 0 dc {decks.number(drain_v)}",
             f"x{label} {label}_d {label}_g {label}_s {label}_w {MODEL} {SIZE} {geometry}"]
    probes = {"i_well_a": f"i(v{label}_well)", "i_source_a": f"i(v{label}_src)", "i_gate_a": f"i(v{label}_gate)",
              "i_drain_a": f"i(v{label}_drn)"}
    probes |= {name: f"{device}[{name}]" for name in DEVICE}
    return Probe(label, drain_v, lines, probes)


def well_parts(row):
    """Each device current's share of the current into the n-well, signed as it flows from the well source."""
    parts = {}
    for name, sign in WELL_SIGNS.items():
        value = row[name]
        if not isinstance(value, float) or not math.isfinite(value):
            raise ValueError(f"{name} = {value!r} is not a finite current")
        parts[name] = sign * value
    return parts


def agrees(first, second, relative, floor=FLOOR):
    """True where two currents differ by at most relative times the larger plus floor."""
    if not all(isinstance(value, float) and math.isfinite(value) for value in (first, second)):
        raise ValueError(f"{first!r} and {second!r} are not both finite currents")
    return abs(first - second) <= relative * max(abs(first), abs(second)) + floor


def dominant(parts):
    """The part that carries more than half of a positive total, or ValueError when none does."""
    total = sum(parts.values())
    if not math.isfinite(total) or total <= 0:
        raise ValueError(f"parts {parts} do not sum to a positive current")
    name = max(parts, key=parts.get)
    if not parts[name] > total / 2:
        raise ValueError(f"no part carries more than half of {total:.4g} A: {parts}")
    return name


def femto(value):
    return f"{value * 1e15:11.4g}"


def table(rows, temp):
    header = ["drain V", "well", "source", "drain", "gate", *DEVICE]
    lines = [f"{MODEL} {SIZE}, tt, 1.80 V, {temp:g} C, currents in fA",
             " ".join(f"{title:>11}" for title in header)]
    for label, row in rows.items():
        lines.append(f"{label + ' ' + format(row['drain_v'], '.1f'):>11} "
                     + " ".join(femto(row[name]) for name in TERMINALS + DEVICE))
    return "\n".join(lines)


@pytest.fixture(scope="module")
def settings():
    return config.load([SETTINGS])


@pytest.fixture(scope="module")
def relative(settings):
    # Hold sums to the deck's own reltol
    return config.option_pairs(settings.options)["reltol"][1]


@pytest.fixture(scope="module")
def measured(settings, tmp_path_factory):
    """Rows of every probe by temperature: {temp: {label: {quantity: value}}}."""
    (section,), (supply,) = settings.sections, settings.supplies
    points = settings.points()
    probes = [probe(label, drain_v) for label, drain_v in BIASES.items()] + [probe("g00", 0.0, GEOMETRY)]
    control, blocks = decks.control(points, probes)
    slots = dict(section=section, legend=decks.legend(points), model_file=settings.model_file,
                 options=settings.options, supply=decks.number(supply),
                 instances="\n".join("\n".join(item.lines) for item in probes) + "\n",
                 points="\n".join(control))
    text = string.Template(DECK.read_text()).substitute(slots)

    # Run the deck once for every test of this file
    print(f"running {DECK.name}: {len(probes)} pfets at {', '.join(f'{temp:g} C' for temp, _ in points)}")
    values = ngspice.run(text, decks.block_keys(blocks), tmp_path_factory.mktemp("reference_well"), settings.spiceinit(),
                         blocks)

    # Sort the values into rows and print one table per temperature
    rows = {}
    for index, (temp, _) in enumerate(points):
        rows[temp] = {item.label: {"drain_v": item.drain_v}
                      | {name: values[f"{item.label}_{name}_p{index}"] for name in item.probes} for item in probes}
        print(table(rows[temp], temp))
    return rows


# Checks of the measurement

def test_well_parts_signs():
    row = {"igidl": 1.5e-12, "igisl": 2e-18, "isub": 3e-20, "ibd": -1e-14, "ibs": 5e-24}
    assert well_parts(row) == {"igidl": 1.5e-12, "igisl": 2e-18, "isub": 3e-20, "ibd": 1e-14, "ibs": -5e-24}


def test_well_parts_refuse_a_missing_current():
    with pytest.raises(KeyError, match="ibd"):
        well_parts({"igidl": 1.5e-12, "igisl": 0.0, "isub": 0.0, "ibs": 0.0})


@pytest.mark.parametrize("garbled", [math.nan, math.inf, "1.5e-12", None])
def test_well_parts_refuse_a_garbled_current(garbled):
    with pytest.raises(ValueError):
        well_parts({"igidl": garbled, "igisl": 0.0, "isub": 0.0, "ibd": -1e-14, "ibs": 0.0})


@pytest.mark.parametrize("step, verdict", [(0.99, True), (1.01, False)])
@pytest.mark.parametrize("larger_first", [True, False])
def test_agreement_at_the_limit(step, verdict, larger_first):
    # Set the difference just short of and just past 1e-4 of 1.5 pA plus the floor
    larger = 1.5e-12
    smaller = larger - step * (1e-4 * larger + FLOOR)
    pair = (larger, smaller) if larger_first else (smaller, larger)
    assert agrees(*pair, 1e-4) is verdict


@pytest.mark.parametrize("step, verdict", [(0.99, True), (1.01, False)])
def test_agreement_floor_at_the_limit(step, verdict):
    assert agrees(0.0, step * FLOOR, 1e-4, FLOOR) is verdict
    assert agrees(step * FLOOR, 0.0, 1e-4, FLOOR) is verdict


@pytest.mark.parametrize("garbled", [math.nan, math.inf, "1e-14", None])
def test_agreement_refuses_a_garbled_current(garbled):
    with pytest.raises(ValueError):
        agrees(garbled, 1e-14, 1e-4)
    with pytest.raises(ValueError):
        agrees(1e-14, garbled, 1e-4)


@pytest.mark.parametrize("parts, name", [({"igidl": 3.0, "ibd": 1.0}, "igidl"), ({"igidl": 1.0, "ibd": 3.0}, "ibd")])
def test_dominant_part_in_either_order(parts, name):
    assert dominant(parts) == name


@pytest.mark.parametrize("share, verdict", [(0.501, "igidl"), (0.499, None), (0.5, None)])
def test_dominant_part_at_half(share, verdict):
    parts = {"igidl": share, "ibd": (1 - share) / 2, "ibs": (1 - share) / 2}
    if verdict:
        assert dominant(parts) == verdict
    else:
        with pytest.raises(ValueError, match="more than half"):
            dominant(parts)


@pytest.mark.parametrize("parts", [{"igidl": -1.0, "ibd": 0.5}, {"igidl": 0.0}, {"igidl": math.nan, "ibd": 1.0}, {}])
def test_dominant_part_refuses_a_total_that_is_not_positive(parts):
    with pytest.raises(ValueError):
        dominant(parts)


# Measured currents

def test_terminal_currents_balance(measured):
    # Check that the current into the well, source and gate leaves through the drain
    for temp, rows in measured.items():
        balances = {label: row["i_well_a"] + row["i_source_a"] + row["i_gate_a"] - row["i_drain_a"]
                    for label, row in rows.items()}
        worst = max(balances, key=lambda label: abs(balances[label]))
        print(f"{temp:g} C: largest terminal imbalance {balances[worst] * 1e18:.3g} aA at {worst}")
        for label, balance in balances.items():
            assert abs(balance) <= FLOOR, f"{label} at {temp:g} C: terminals sum to {balance:.3g} A"


def test_well_current_is_the_sum_of_its_parts(measured, relative):
    for temp, rows in measured.items():
        differences = {label: row["i_well_a"] - sum(well_parts(row).values()) for label, row in rows.items()}
        worst = max(differences, key=lambda label: abs(differences[label]))
        print(f"{temp:g} C: well current less its parts, at most {differences[worst] * 1e18:.3g} aA at {worst}")
        for label, row in rows.items():
            assert agrees(row["i_well_a"], sum(well_parts(row).values()), relative), f"{label} at {temp:g} C"


@pytest.mark.parametrize("label, part", [("d00", "igidl"), ("d10", "ibd")])
def test_dominant_part_of_the_well_current(measured, label, part):
    for temp, rows in measured.items():
        parts = well_parts(rows[label])
        share = parts[part] / rows[label]["i_well_a"]
        print(f"{temp:g} C {label}: well {rows[label]['i_well_a'] * 1e15:.4g} fA, {part} share {share:.4f}")
        assert dominant(parts) == part


def test_gidl_and_junction_of_zero_area_keep_their_value_when_hot(measured, relative):
    cold, hot = measured[25.0]["d00"], measured[100.0]["d00"]
    assert agrees(cold["igidl"], hot["igidl"], relative)
    assert agrees(cold["ibd"], hot["ibd"], relative)

    # Check that a drain with area and perimeter has a junction current of its own, which rises when hot
    cold_area, hot_area = measured[25.0]["g00"], measured[100.0]["g00"]
    print(f"g00 ibd: {cold_area['ibd']:.4g} A at 25 C, {hot_area['ibd']:.4g} A at 100 C")
    assert not agrees(cold_area["ibd"], cold["ibd"], relative)
    assert -hot_area["ibd"] > 10 * -cold_area["ibd"]
