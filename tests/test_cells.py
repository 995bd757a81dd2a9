# Cell description tests
import re
from dataclasses import replace

import pytest

from pileguard import cells, config, kit
from pileguard.cells import CellError


def generated(name):
    cell = cells.load_cells([name])[0]
    return kit.parse_subckts(cells.subckt_text(cell))[cell.full]


SIX = ["inv_1", "nand2_1", "nand4_1", "nor3_1", "a21oi_1", "o211ai_1"]


def altered(subckt, **changes):
    # Change the first device only
    first, *rest = subckt.devices
    return replace(subckt, devices=(replace(first, **changes), *rest))


# Structural match

@pytest.mark.parametrize("name", SIX)
def test_matches_kit(name):
    assert cells.matches_kit(generated(name), kit.kit_cell(name))


@pytest.mark.parametrize("name", SIX)
def test_changed_length(name):
    subckt = generated(name)
    assert subckt.devices[0].l == pytest.approx(0.15)
    assert not cells.matches_kit(altered(subckt, l=0.3), kit.kit_cell(name))


@pytest.mark.parametrize("name", ["nor3_1", "a21oi_1", "o211ai_1"])
def test_dual_order_differs_from_the_kit(name):
    # These cells need their pull_up, because the kit's series order is not the dual's
    entry = dict(config.read_toml(cells.description_path())[name])
    assert "pull_up" in entry
    del entry["pull_up"]
    cell = cells.make_cell(name, entry)
    plain = kit.parse_subckts(cells.subckt_text(cell))[cell.full]
    assert not cells.matches_kit(plain, kit.kit_cell(name))


@pytest.mark.parametrize("name", SIX)
def test_changed_width(name):
    subckt = generated(name)
    assert not cells.matches_kit(altered(subckt, w=subckt.devices[0].w + 0.21), kit.kit_cell(name))


@pytest.mark.parametrize("name", SIX)
def test_swapped_gate(name):
    subckt = generated(name)
    first = subckt.devices[0]
    assert first.gate != first.drain
    assert not cells.matches_kit(altered(subckt, gate=first.drain, drain=first.gate), kit.kit_cell(name))


# Function and network checks

def test_function_against_network():
    with pytest.raises(CellError, match="function A&B gives"):
        cells.make_cell("nand2_1", {"function": "A&B", "pull_down": "A * B"})


def test_pin_the_kit_lacks():
    with pytest.raises(CellError, match="names pin C"):
        cells.make_cell("nand2_1", {"function": "!(A&C)", "pull_down": "A * C"})


@pytest.mark.parametrize("network", ["A * * B", "(A"])
def test_garbled_network(network):
    with pytest.raises(CellError, match=re.escape(f"network {network!r}")):
        cells.make_cell("nand2_1", {"function": "!(A&B)", "pull_down": network})


# Verilog and when strings

def test_nand2_verilog():
    cell = cells.load_cells(["nand2_1"])[0]
    assert "  assign Y = ~(A & B);\n" in cells.verilog_text(cell)


def test_nand2_when():
    cell = cells.load_cells(["nand2_1"])[0]
    assert cell.inputs == ("A", "B")
    assert cell.vectors() == ["00", "01", "10", "11"]
    assert [cell.when(vector) for vector in cell.vectors()] == ["!A&!B", "!A&B", "A&!B", "A&B"]


# Diffusion geometry

def test_generated_lines_carry_the_extracted_geometry():
    cell = cells.load_cells(["nand4_1"])[0]
    text = cells.subckt_text(cell)
    assert "XN0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.195 as=0.10725 pd=1.9 ps=0.98\n" in text
    assert "XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.165 as=0.3 pd=1.33 ps=2.6\n" in text
    parsed = kit.parse_subckts(text)[cell.full]
    assert [device.geometry for device in parsed.devices] == [device.geometry for device in cell.devices]


def test_device_without_geometry_is_refused():
    cell = cells.load_cells(["nand2_1"], geometry=False)[0]
    with pytest.raises(CellError, match="device XN0 has no diffusion geometry; run pileguard extract"):
        cells.subckt_text(cell)


@pytest.mark.parametrize("words, message", [
    ("ad=0.169 as=0.169 pd=1.82", "gives ad as pd but not all"),
    ("ad=0.169 as=0.169 pd=1.82 ps=0", "cannot read device line"),
    ("ad=0.169 as=0.169 pd=1.82 ps=1.8.2", "cannot read device line"),
])
def test_partial_or_garbled_geometry_is_refused(words, message):
    text = f".subckt one A VGND VNB Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 {words}\n.ends\n"
    with pytest.raises(ValueError, match=message):
        kit.parse_subckts(text)
