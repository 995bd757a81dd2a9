# Diffusion extraction
import os
from pathlib import Path
from types import SimpleNamespace

import pytest

from conftest import ROOT
from pileguard import cells, cli, diffusion, extract, kit

CASES = ROOT / "tests" / "cases" / "extract"
SIX = ["inv_1", "nand2_1", "nand4_1", "nor3_1", "a21oi_1", "o211ai_1"]


def extracted(name, text=None):
    full = kit.full_name(name)
    text = text or (CASES / f"{name}.spice").read_text()
    return kit.parse_subckts(text)[full]


def sides(geometry):
    return (geometry.drain.area, geometry.drain.perimeter), (geometry.source.area, geometry.source.perimeter)


# Device match

def test_nand2_pfets_take_their_sides_by_net():
    # Give magic's pfet on A a larger VPWR diffusion than the pfet on B, so that a swapped match would show
    text = (CASES / "nand2_1.spice").read_text().replace("X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26",
                                                         "X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.27")
    cell = cells.load_cells(["nand2_1"], geometry=False)[0]
    chosen = extract.match(extracted("nand2_1", text), cell)
    for device, geometry in chosen.items():
        print(device, geometry)

    # Generated XP0 is Y A VPWR, magic's X0 is VPWR A Y: magic's ad lands on the generated as
    assert chosen["XP0"][0] == "X0" and sides(chosen["XP0"][1]) == ((0.135, 1.27), (0.27, 2.52))
    assert chosen["XP1"][0] == "X3" and sides(chosen["XP1"][1]) == ((0.135, 1.27), (0.26, 2.52))
    assert chosen["XN0"][0] == "X1" and sides(chosen["XN0"][1]) == ((0.169, 1.82), (0.08775, 0.92))
    assert chosen["XN1"][0] == "X2" and sides(chosen["XN1"][1]) == ((0.08775, 0.92), (0.169, 1.82))


def test_a21oi_parallel_branches_take_their_sides_by_net():
    cell = cells.load_cells(["a21oi_1"], geometry=False)[0]
    chosen = extract.match(extracted("a21oi_1"), cell)
    expected = {
        "XN0": ("X0", (0.091, 0.93), (0.09588, 0.945)),   # Y to the internal node
        "XN1": ("X5", (0.09588, 0.945), (0.17225, 1.83)),  # internal node to VGND
        "XN2": ("X2", (0.091, 0.93), (0.17225, 1.83)),     # Y to VGND
        "XP0": ("X4", (0.265, 2.53), (0.14, 1.28)),        # Y to the internal node
        "XP1": ("X3", (0.14, 1.28), (0.1475, 1.295)),      # internal node to VPWR
        "XP2": ("X1", (0.265, 2.53), (0.1475, 1.295)),     # internal node to VPWR
    }
    for device in cell.devices:
        name, geometry = chosen[device.name]
        print(device.name, device.drain, device.source, name, geometry)
        assert (name, *sides(geometry)) == expected[device.name]


def test_every_port_side_lands_on_its_net():
    # A side on a port net must carry magic's geometry of the side on that same net
    for name in ("nand2_1", "a21oi_1"):
        cell = cells.load_cells([name], geometry=False)[0]
        subckt = extracted(name)
        by_name = {device.name: device for device in subckt.devices}
        for device in cell.devices:
            magic_name, geometry = extract.match(subckt, cell)[device.name]
            source = by_name[magic_name]
            magic_sides = {source.drain: source.geometry.drain, source.source: source.geometry.source}
            for net, side in ((device.drain, geometry.drain), (device.source, geometry.source)):
                if net in cell.ports:
                    assert magic_sides[net] == side, f"{name} {device.name} on {net}"


def test_device_without_counterpart_is_named():
    text = (CASES / "nand2_1.spice").read_text().replace("X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1",
                                                         "X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=0.42")
    cell = cells.load_cells(["nand2_1"], geometry=False)[0]
    with pytest.raises(extract.ExtractError, match="device X3 .* has no generated counterpart"):
        extract.match(extracted("nand2_1", text), cell)


def test_isomorphisms_of_differing_geometry_are_refused():
    # Two nfets on one gate in parallel can match either way round; magic gives them different drains
    text = """.subckt sky130_fd_sc_hd__twin A VGND VNB Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.9 as=0.169 ps=1.82 w=0.65 l=0.15
.ends
"""
    subckt = kit.parse_subckts(text)["sky130_fd_sc_hd__twin"]
    cell = SimpleNamespace(full="sky130_fd_sc_hd__twin", ports=subckt.ports, devices=(
        kit.Device("XN0", "Y", "A", "VGND", "VNB", "sky130_fd_pr__nfet_01v8", 0.65, 0.15),
        kit.Device("XN1", "Y", "A", "VGND", "VNB", "sky130_fd_pr__nfet_01v8", 0.65, 0.15)))
    with pytest.raises(extract.ExtractError, match="device XN0 matches magic's X0 or X1 with differing geometry"):
        extract.match(subckt, cell)


# Command

def run_extract(capsys):
    status = cli.main(["extract"])
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    return status, captured


def committed(root):
    return {name: (Path(root) / "cells" / name).read_bytes() for name in (diffusion.CELL_FILE, diffusion.DEVICE_FILE)}


def test_extract_rewrites_the_committed_tables(project_copy, capsys):
    before = committed(project_copy)
    status, captured = run_extract(capsys)
    assert status == 0
    for name in SIX:
        assert f"extract: {name} " in captured.out
    assert committed(project_copy) == before
    assert (project_copy / "build" / "extract" / "nand4_1.spice").is_file()

    # Check that magic left nothing in the kit's folder
    assert not list((kit.hd_folder() / "mag").glob("*.ext"))


def test_missing_magic_fails(project_copy, tmp_path, capsys, monkeypatch):
    before = committed(project_copy)
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    status, captured = run_extract(capsys)
    assert status == 2
    assert captured.err.splitlines() == ["pileguard extract: error: magic is not on PATH; the diffusion geometry is "
                                         "extracted with magic"]
    assert committed(project_copy) == before


def test_missing_layout_fails(project_copy, tmp_path, capsys, monkeypatch):
    # Stand in a kit whose hd library lacks the layout of nand4_1
    kit_root = tmp_path / "pdk" / "sky130A"
    real = kit.pdk_root() / "sky130A"
    (kit_root / "libs.ref" / kit.LIBRARY / "mag").mkdir(parents=True)
    (kit_root / "libs.tech").symlink_to(real / "libs.tech")
    for view in (real / "libs.ref" / kit.LIBRARY).iterdir():
        if view.name != "mag":
            (kit_root / "libs.ref" / kit.LIBRARY / view.name).symlink_to(view)
    for name in SIX:
        if name != "nand4_1":
            layout = f"{kit.full_name(name)}.mag"
            (kit_root / "libs.ref" / kit.LIBRARY / "mag" / layout).symlink_to(real / "libs.ref" / kit.LIBRARY / "mag" / layout)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    status, captured = run_extract(capsys)
    assert status == 2
    assert len(captured.err.splitlines()) == 1
    assert "the kit has no layout of sky130_fd_sc_hd__nand4_1" in captured.err


@pytest.mark.parametrize("garbled, message", [
    ("ps=0..98", "cannot read device line: X4 Y A a_277_47#"),
    ("", "gives ad as pd but not all of ad, as, pd, ps: X4 Y A a_277_47#"),
])
def test_garbled_netlist_line_fails(project_copy, capsys, monkeypatch, garbled, message):
    before = committed(project_copy)
    run_magic = extract.run_magic

    # Garble one of magic's device lines after it runs
    def garbling(names, drawn, folder):
        log = run_magic(names, drawn, folder)
        path = folder / "nand4_1.spice"
        text = path.read_text()
        assert "ps=0.98 w=0.65" in text
        path.write_text(text.replace("ps=0.98 w=0.65", f"{garbled} w=0.65".strip(), 1))
        return log

    monkeypatch.setattr(extract, "run_magic", garbling)
    status, captured = run_extract(capsys)
    assert status == 2
    assert len(captured.err.splitlines()) == 1
    assert message in captured.err
    assert committed(project_copy) == before


def test_script_stopped_by_an_error_fails(tmp_path, monkeypatch):
    # magic exits 0 when a command of its script fails
    monkeypatch.setattr(extract, "script", lambda names, drawn: "load sky130_fd_sc_hd__inv_1\nnokit_command\nquit -noprompt\n")
    with pytest.raises(extract.ExtractError, match="magic stopped with 'Error parsing"):
        extract.extract(["inv_1"], tmp_path)
