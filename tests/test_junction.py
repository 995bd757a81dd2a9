# Drain junction by hand
import math
import re
import string
from pathlib import Path

import pytest

from pileguard import config, ngspice
from pileguard.modelfile import model_lines, reference, target

DECK = Path(__file__).resolve().parent / "cases" / "decks" / "nfet_drain_junction.sp"
DEVICE = "sky130_fd_pr__nfet_01v8"
INSTANCE = f"m.xm1.m{DEVICE}"
SECTION = "tt"

# Device of nand4_1's A input in um, and magic's area (um2) and perimeter (um) of its drain on Y
WIDTH, LENGTH = 0.65, 0.15
AREA, PERIMETER = 0.195, 1.90
# The kit's .option scale for instance sizes
SCALE = 1e-6
REVERSE = 1.8
TEMP_C = 25.0
GMIN = 1e-18
KELVIN = 273.15
# BSIM4's Boltzmann constant over q, in V/K
BOLTZMANN = 8.617087e-5

# Model parameters the hand calculation reads, and where BSIM4 takes those a card leaves out
NEEDED = ("lmin", "lmax", "wmin", "wmax", "tnom", "diomod", "permod", "jss", "jsws", "njs", "xtis", "bvs", "dwc",
          "wlc", "wwc", "wwlc", "xl", "xw")
FALLBACK = {"jswgs": 0.0, "jtss": 0.0, "jtssws": 0.0, "jtsswgs": 0.0, "xjbvs": 1.0, "wln": 1.0, "wwn": 1.0,
            "jsd": "jss", "jswd": "jsws", "jswgd": "jswgs", "njd": "njs", "xtid": "xtis", "bvd": "bvs",
            "xjbvd": "xjbvs", "dwj": "dwc", "jtsd": "jtss", "jtsswd": "jtssws", "jtsswgd": "jtsswgs"}
# Parameters held against ngspice's own showmod values
SHOWN = ("jsd", "jswd", "jswgd", "njd", "xtid", "tnom", "diomod", "permod", "dwj", "bvd", "xjbvd", "jtsd", "jtsswd",
         "jtsswgd")
PAIR = re.compile(r"([a-z][a-z0-9_]*)\s*=\s*(\{[^}]*\}|\S+)")


def kit_files(path, section=None):
    """A model file and, in order, every file that it or its section includes."""
    yield Path(path)
    for line in model_lines(path, section)[1]:
        match = reference(line)
        if match:
            yield from kit_files(*target(Path(path).parent, match))


def joined(text):
    """Lines of SPICE text with continuation lines joined and comment lines dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def model_bins(model_file):
    """The file of the device's subcircuit and its model bins, each a name and its parameters."""
    for path in kit_files(model_file, SECTION):
        text = path.read_text(errors="replace")
        match = re.search(rf"(?ims)^\.subckt\s+{DEVICE}\s(.*?)^\.ends\b", text)
        if match:
            break
    else:
        pytest.fail(f"no subcircuit {DEVICE} in section {SECTION} of {model_file}")
    lines = joined(match[1])

    # Take the model name from the subcircuit's device line
    [device] = [line.split() for line in lines if line.lower().startswith(f"m{DEVICE}")]
    base = device[5].lower()
    bins = {}
    for line in lines:
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".model" and words[1].lower().startswith(base + "."):
            bins[words[1].lower()] = {name.lower(): value for name, value in PAIR.findall(line.lower())}
    assert bins, f"{DEVICE} in {path} has no bins of model {base}"
    return path, bins


def chosen_bin(bins):
    """The bin whose length and width ranges hold the device, and its parameters as numbers."""
    length, width = LENGTH * SCALE, WIDTH * SCALE
    edge = 1e-9

    def holds(low, high, size):
        return float(low) * (1 - edge) <= size < float(high) * (1 - edge)

    names = [name for name, card in bins.items()
             if holds(card["lmin"], card["lmax"], length) and holds(card["wmin"], card["wmax"], width)]
    assert len(names) == 1, f"{len(names)} bins hold W={WIDTH} L={LENGTH}: {names}"
    card = bins[names[0]]

    # Refuse an expression where a number is needed
    values = {}
    for name in NEEDED:
        assert name in card, f"bin {names[0]} does not give {name}"
        try:
            values[name] = float(card[name])
        except ValueError:
            pytest.fail(f"bin {names[0]} gives {name} as {card[name]}, not a number")
    for name, fallback in FALLBACK.items():
        if name in card:
            values[name] = float(card[name])
        else:
            values[name] = values[fallback] if isinstance(fallback, str) else fallback
    return names[0], values


def saturation_current(card):
    """BSIM4's drain junction saturation current at TEMP_C, in A, with its terms."""
    temp, tnom = TEMP_C + KELVIN, card["tnom"] + KELVIN

    # Scale the densities from tnom by the band gap and xtid
    gap_nominal = 1.16 - 7.02e-4 * tnom ** 2 / (tnom + 1108.0)
    gap = 1.16 - 7.02e-4 * temp ** 2 / (temp + 1108.0)
    exponent = gap_nominal / (BOLTZMANN * tnom) - gap / (BOLTZMANN * temp) + card["xtid"] * math.log(temp / tnom)
    factor = math.exp(exponent / card["njd"])

    # Take the gate edge out of the perimeter under permod 1
    length, width = LENGTH * SCALE + card["xl"], WIDTH * SCALE + card["xw"]
    edge_width = width - 2 * (card["dwj"] + card["wlc"] / length ** card["wln"] + card["wwc"] / width ** card["wwn"]
                              + card["wwlc"] / (length ** card["wln"] * width ** card["wwn"]))
    sidewall = PERIMETER * SCALE - (edge_width if card["permod"] == 1 else 0.0)
    terms = {"area": AREA * SCALE ** 2 * card["jsd"] * factor,
             "sidewall": sidewall * card["jswd"] * factor,
             "gate edge": edge_width * card["jswgd"] * factor}
    return sum(terms.values()), terms, factor, edge_width


def showmod_values(log):
    """The model name and the parameters that showmod printed."""
    name = re.search(r"(?m)^\s*model\s+\S+:(\S+)\s*$", log)
    assert name, "showmod printed no model line"
    shown = dict(re.findall(r"(?m)^\s+([a-z][a-z0-9]*)\s+(\S+)\s*$", log[name.end():]))
    return name[1].lower(), {key: float(value) for key, value in shown.items() if key in SHOWN}


def test_drain_junction_by_hand(tmp_path):
    model_file = config.load().model_file
    path, bins = model_bins(model_file)
    name, card = chosen_bin(bins)
    print(f"{DEVICE} W={WIDTH} L={LENGTH}: bin {name} of {path}")
    assert card["diomod"] in (0, 1, 2), f"dioMod {card['diomod']:g} is not one of BSIM4's"

    # Compute the reverse current and any breakdown term
    saturation, terms, factor, edge_width = saturation_current(card)
    thermal = BOLTZMANN * (TEMP_C + KELVIN) * card["njd"]
    breakdown = saturation * card["xjbvd"] * math.exp(-(card["bvd"] - REVERSE) / thermal)
    hand = saturation * (math.exp(-REVERSE / thermal) - 1) - (0.0 if card["diomod"] == 1 else breakdown)
    print(f"tnom {card['tnom']:g} C, njd {card['njd']:g}, xtid {card['xtid']:g}, factor to {TEMP_C:g} C {factor:.6g}, "
          f"gate edge {edge_width / SCALE:.6g} um")
    print("terms: " + ", ".join(f"{term} {value:.6g} A" for term, value in terms.items()))
    print(f"breakdown term {breakdown:.3g} A at bvd {card['bvd']:g} V and xjbvd {card['xjbvd']:g}, "
          f"{'left out under' if card['diomod'] == 1 else 'taken in under'} dioMod {card['diomod']:g}")
    assert abs(breakdown) < 1e-6 * saturation

    # Run the device and read ngspice's own ibd and parameters
    probes = ("ibd", "ibs", "ad", "pd")
    expressions = tuple((probe, f"@{INSTANCE}[{probe}]") for probe in probes)
    text = string.Template(DECK.read_text()).substitute(
        model_file=model_file, area=AREA, perimeter=PERIMETER, gmin=GMIN,
        probes=" ".join(expression for _, expression in expressions), parameters=" ".join(SHOWN))
    folder = tmp_path / "junction"
    values = ngspice.run(text, probes, folder, ngspice.SPICEINIT, blocks=(("junction", expressions),))
    shown_bin, shown = showmod_values((folder / "ngspice.log").read_text())
    print(f"ngspice: ibs {values['ibs']:.3e} A at zero bias, bin {shown_bin}, " + ", ".join(f"{key} {value:g}" for key, value in shown.items()))
    assert shown_bin == name
    assert values["ad"] == pytest.approx(AREA * SCALE ** 2, rel=1e-9, abs=0)
    assert values["pd"] == pytest.approx(PERIMETER * SCALE, rel=1e-9, abs=0)
    for key in SHOWN:
        expected = card[key] + (KELVIN if key == "tnom" else 0.0)
        assert shown[key] == pytest.approx(expected, rel=1e-9, abs=0), f"{key}: card {expected}, ngspice {shown[key]}"

    # Hold the hand value against ibd, then with ngspice's gmin across the junction
    ratio = values["ibd"] / hand
    with_gmin = values["ibd"] / (hand - GMIN * REVERSE)
    print(f"hand {hand:.6e} A, ngspice ibd {values['ibd']:.6e} A, ratio {ratio:.5f}; "
          f"with gmin*V {hand - GMIN * REVERSE:.6e} A, ratio {with_gmin:.9f}")
    assert ratio == pytest.approx(1.0, rel=0.05, abs=0)

    # Account for the rest by gmin, which BSIM4 places across each junction
    assert with_gmin == pytest.approx(1.0, rel=1e-6, abs=0)
