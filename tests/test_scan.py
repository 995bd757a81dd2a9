# Deck geometry scan
import os
from pathlib import Path

import pytest

from pileguard import ngspice, pool
from pileguard.cache import Cache
from pileguard.decks import Deck

CASES = Path(__file__).resolve().parent / "cases" / "decks" / "scan"


def reasons_of(name):
    """The scan's reasons for one case deck, run from the case folder."""
    text = (CASES / name).read_text()
    try:
        ngspice.scan_deck(text, CASES, name)
    except ngspice.RunError as error:
        print(f"{name}: {error.reasons}")
        return error.reasons
    print(f"{name}: passes")
    return []


def test_device_without_ps_fails_and_is_named():
    assert reasons_of("no_ps.sp") == [
        "no_ps.sp line 3: device xm1 has no ps "
        "(xm1 d 0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.195 as=0.169 pd=1.9)"]


def test_device_with_all_four_passes():
    assert reasons_of("full.sp") == []


def test_ps_on_continuation_line_passes():
    assert reasons_of("continued.sp") == []

    # Drop the continuation line and the same device fails on its first line
    text = (CASES / "continued.sp").read_text().replace("+ ps=1.82\n", "")
    with pytest.raises(ngspice.RunError, match=r"^continued line 3: device XM1 has no ps "):
        ngspice.scan_deck(text, CASES, "continued")


def test_device_in_include_fails_and_names_that_file():
    reasons = reasons_of("includes_bare.sp")
    included = CASES / "bare_cell.spice"
    assert [reason.split(" (")[0] for reason in reasons] == [
        f"{included} line 3: device X0 has no ad, as, pd, ps",
        f"{included} line 4: device X1 has no ad, as, pd, ps"]


def test_lib_line_not_followed():
    # Name the geometry-less cell file and an absent file with .lib, neither of which is read
    assert reasons_of("library_only.sp") == []


def test_cell_instance_needs_nothing():
    text = "* cell only\nx0 a b c d e f sky130_fd_sc_hd__nand4_1\nxgen a b sky130_fd_pr__res_generic_po w=1 l=2\n.end\n"
    ngspice.scan_deck(text, CASES, "cell only")


def test_unreadable_include_fails():
    [reason] = reasons_of("absent_include.sp")
    assert reason.startswith(f"absent_include.sp line 2: include {CASES / 'absent_cell.spice'} cannot be read")


def test_control_block_and_comments_not_scanned():
    text = ("* title\n* xm1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=1\n.control\nmx sky130_fd_pr__nfet_01v8\n.endc\n"
            ".end\nxm2 d g s b sky130_fd_pr__nfet_01v8\n")
    ngspice.scan_deck(text, CASES, "inert")


def test_primitive_mosfet_line_scanned():
    text = "* primitive\nm1 d g s b sky130_fd_pr__pfet_01v8__model.0 w=1 l=0.15 ad={0.3 * 1} as=0.26 pd=2.6\n"
    with pytest.raises(ngspice.RunError, match=r"^primitive line 2: device m1 has no ps "):
        ngspice.scan_deck(text, CASES, "primitive")


def test_run_refuses_before_writing(tmp_path):
    folder = tmp_path / "run"
    with pytest.raises(ngspice.RunError, match=r"deck.sp line 3: device xm1 has no ps"):
        ngspice.run((CASES / "no_ps.sp").read_text(), ("x",), folder, ngspice.SPICEINIT)
    assert not folder.exists()


def test_pool_refuses_before_cache_or_run(tmp_path, monkeypatch):
    def no_run(*args, **kwargs):
        raise AssertionError("a deck went to the workers")

    def no_entry(*args, **kwargs):
        raise AssertionError("a cache entry was looked up")

    monkeypatch.setattr(pool, "Parallel", no_run)
    monkeypatch.setattr(Cache, "get", no_entry)
    decks = [Deck(name, (CASES / f"{name}.sp").read_text(), ("x",), ngspice.SPICEINIT)
             for name in ("full", "no_ps", "continued")]
    with pytest.raises(pool.StudyError) as raised:
        pool.run_decks(decks, cache=Cache(tmp_path / "cache"), label="scan test")
    print(raised.value)
    assert str(raised.value).splitlines() == [
        "1 of 3 decks failed the geometry scan, so none ran:",
        "  no_ps line 3: device xm1 has no ps "
        "(xm1 d 0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.195 as=0.169 pd=1.9)"]


def test_parasitic_diode_of_a_fet_needs_nothing():
    # The kit's extended-drain fets place junction diodes whose model names end in defet
    text = ("* diode\nxdNDrain1 b d sky130_fd_pr__model__parasitic__diode_pw2dn_defet area = {ad} perim = {pd} m = 0.5\n"
            "xdNSrc b s sky130_fd_pr__diode_pw2nd_05v5_defet area = {as} perim = {ps}\n")
    ngspice.scan_deck(text, CASES, "diode")


def test_esd_fet_scanned():
    text = "* esd\nx1 d g s b sky130_fd_pr__esd_nfet_g5v0d10v5 w=20 l=0.6 ad=5 as=5 pd=21\n"
    with pytest.raises(ngspice.RunError, match=r"^esd line 2: device x1 has no ps "):
        ngspice.scan_deck(text, CASES, "esd")


def test_kit_models_included_as_signoff_does_pass():
    # signoff's header includes the combined models file by file, and every fet in them passes its geometry on
    continuous = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "continuous"
    names = ["parameters_fet_tt.spice", "models_global.spice", "models_fet.spice", "models_diodes.spice"]
    text = "* header\n" + "".join(f".include {continuous / name}\n" for name in names) + ".end\n"
    ngspice.scan_deck(text, CASES, "header")


def test_include_through_two_paths_named_in_each_deck(tmp_path):
    # Deck one reaches the bare cell directly and through a wrapper; deck two through the wrapper alone
    bare = tmp_path / "bare.spice"
    bare.write_text("* bare\nxm1 d g s b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n")
    wrapper = tmp_path / "wrapper.spice"
    wrapper.write_text(f"* wrapper\n.include {bare}\n")
    for text in (f"* one\n.include {bare}\n.include {wrapper}\n", f"* two\n.include {wrapper}\n"):
        with pytest.raises(ngspice.RunError) as raised:
            ngspice.scan_deck(text, tmp_path, "deck")
        print(raised.value.reasons)
        assert any(reason.startswith(f"{bare} line 2: device xm1 has no ad, as, pd, ps") for reason in raised.value.reasons)


def test_file_including_itself_read_once(tmp_path):
    loop = tmp_path / "loop.spice"
    loop.write_text(f"* loop\n.include {loop}\nxm1 d g s b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n")
    with pytest.raises(ngspice.RunError) as raised:
        ngspice.scan_deck(f"* deck\n.include {loop}\n", tmp_path, "deck")
    assert len(raised.value.reasons) == 1
