# ngspice log parser tests
import re
from pathlib import Path

import pytest

from pileguard.ngspice import RunError, parse_log

LOGS = Path(__file__).resolve().parent / "cases" / "logs"


def read(name):
    return (LOGS / f"{name}.out").read_text()


def keys(text):
    return re.findall(r"(?m)^pg ([a-z][a-z0-9_]*) = ", text)


@pytest.fixture
def good():
    return read("nand2_1_tt_25C_1v80")


# Good run

def test_good_log(good):
    values = parse_log(good, keys(good), 0)
    assert list(values) == keys(good)
    assert len(values) == 24
    assert values["i0_i_vpwr_a_p0"] == pytest.approx(32.6e-15, rel=1e-3, abs=0)


# Logs that must be refused

def test_transient_op():
    text = read("states_x9_transient_op")
    with pytest.raises(RunError, match="gmin stepping failed.*source stepping failed.*transient op"):
        parse_log(text, keys(text), 0)


def test_redefinition():
    text = read("nand2_1_redefinition")
    with pytest.raises(RunError, match="redefinition"):
        parse_log(text, keys(text), 0)


def test_missing_line(good):
    text = good.replace("pg i2_i_vgnd_a_p0 = 8.5723685323e-14\n", "")
    assert text != good
    with pytest.raises(RunError, match="missing, first i2_i_vgnd_a_p0"):
        parse_log(text, keys(good), 0)


@pytest.mark.parametrize("value", ["1.2E-1x", "nan"])
def test_garbled_value(good, value):
    text = good.replace("pg i1_i_vpwr_a_p0 = 1.2319225501e-13", f"pg i1_i_vpwr_a_p0 = {value}")
    assert text != good
    with pytest.raises(RunError, match=f"garbled value on pg line .*{re.escape(value)}"):
        parse_log(text, keys(good), 0)


def test_nonzero_status(good):
    with pytest.raises(RunError, match="exited with status 1"):
        parse_log(good, keys(good), 1)


def test_line_printed_twice(good):
    line = "pg i3_v_out_v_p0 = 8.4828329397e-09\n"
    text = good.replace(line, line + line)
    assert text != good
    with pytest.raises(RunError, match="key i3_v_out_v_p0 printed twice"):
        parse_log(text, keys(good), 0)


def test_unparsed_line(good):
    text = good + "pg i0_x 1.0\n"
    with pytest.raises(RunError, match=r"unparsed pg line .*pg i0_x 1\.0"):
        parse_log(text, keys(good), 0)


# Stepping notes: a failed stepping fails the run, whatever follows it

STEPPING = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
            "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n")


@pytest.fixture
def recovered():
    return read("stacks_ss_reltol_1e-5")


def test_true_gmin_recovery_fails(recovered):
    # The stack matrix at ss and reltol=1e-5, recorded before each device's body had a source of its own
    assert recovered.endswith(STEPPING)
    with pytest.raises(RunError, match="gmin stepping failed .*Dynamic gmin stepping failed"):
        parse_log(recovered, keys(recovered), 0)


def test_dynamic_gmin_completed_passes(recovered):
    text = recovered.replace(STEPPING, "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert text != recovered
    values = parse_log(text, keys(text), 0)
    assert len(values) == 18
    assert values["s179_i_well_a_p0"] == pytest.approx(1.0637324355e-14, rel=1e-9, abs=0)


@pytest.mark.parametrize("name, reason", [
    ("made_up_true_gmin_failed", "gmin stepping failed .*True gmin stepping failed"),
    ("made_up_source_stepping_failed", "source stepping failed"),
    ("made_up_dynamic_gmin_failed_alone", "gmin stepping failed .*Dynamic gmin stepping failed"),
    ("made_up_two_dynamic_failures_one_completion", "gmin stepping failed .*log line 46"),
])
def test_stepping_failure(name, reason):
    text = read(name)
    with pytest.raises(RunError, match=reason):
        parse_log(text, keys(text), 0)


def test_garbled_stepping_note(recovered):
    text = recovered.replace("Warning: Dynamic gmin stepping failed", "Warning: Dynamic gmin stepping failed 2")
    assert text != recovered
    with pytest.raises(RunError):
        parse_log(text, keys(text), 0)


# Blocks of values that one print command writes

@pytest.fixture(scope="module")
def printed():
    """The recorded log of nand2_1 in blocks, and the deck that wrote it, rebuilt as record.py builds it."""
    from pileguard import cells, config, states

    chosen = cells.load_cells(["nand2_1"])
    instances = states.chunk_instances(chosen, states.reference_sizes(chosen))
    settings = config.load(overrides={"sections": ["tt"], "temperatures": [25], "supplies": ["nominal"]})
    return read("nand2_1_block_tt_25C_1v80"), states.leakage_deck(settings, "tt", chosen, 0, instances)


def test_good_block(printed):
    text, deck = printed
    values = parse_log(text, deck.expected, 0, deck.blocks)
    assert len(values) == 24
    assert values["s0_i_vpwr_a_p0"] == pytest.approx(9.7647584463e-15, rel=1e-10, abs=0)
    assert values["r1_i_well_a_p0"] == pytest.approx(1.4997586506e-12, rel=1e-10, abs=0)


@pytest.mark.parametrize("old, new, reason", [
    ("i(vc0_vgnd) = 8.6181057886e-14\n", "", r"prints i\(vc0_vnb\) where i\(vc0_vgnd\) of s2_i_vgnd_a_p0 is due"),
    ("i(vr1_well) = 1.4997586506e-12\n", "", "block p0_s0 printed 8 of its 9 values"),
    ("i(vc0_vpb) = -6.938893904e-18\ni(vc0_vgnd)", "i(vc0_vgnd) = 1.1310618685e-13\ni(vc0_vpb)",
     r"prints i\(vc0_vgnd\) where i\(vc0_vpb\)"),
    ("i(vc0_vpwr) = 1.1381433990e-13", "i(vc0_vpwr) = 1.13814x3990e-13", "garbled value .*1.13814x3990e-13"),
    ("i(vc0_vpwr) = 1.1381433990e-13", "i(vc0_vpwr) = nan", "garbled value"),
    ("i(vc0_vpwr) = 1.1381433990e-13", "i(vc0_vpwr) 1.1381433990e-13", r"unparsed line .* in block p0_s1"),
    ("pg end p0_s1\n", "", "opens inside block p0_s1"),
    ("pg end p0_s3\n", "", "block p0_s3 has no end line"),
    ("pg end p0_s1\n", "pg end p0_s1\npg block p0_s1\npg end p0_s1\n", "block p0_s1 printed twice"),
    ("pg block p0_s2\n", "pg block p9_s2\n", "block p9_s2 is not one of the deck's"),
    ("v(out_c0) = 8.4274551324e-09\n", "v(out_c0) = 8.4274551324e-09\npg block p0_s3\n", "opens inside block p0_s3"),
    ("pg end p0_s3\n", "i(vc0_vnb) = 2.1445708901e-22\npg end p0_s3\n", "prints more than its 5 values"),
    ("pg op p0_s2\n", "pg op p0_s9\n", "op of block p0_s9, which is not one of the deck's"),
    ("pg op p0_s2\n", "", "block p0_s2 prints without a 'pg op' line of its own"),
    ("pg op p0_s2\n", "pg op p0_s1\n", "op of block p0_s1 runs twice"),
    ("pg op p0_s3\n", "pg op p0_s3\npg op p0_s3\n", "op of block p0_s3 runs twice"),
])
def test_broken_block_fails(printed, old, new, reason):
    text, deck = printed
    broken = text.replace(old, new, 1)
    assert broken != text
    with pytest.raises(RunError, match=reason):
        parse_log(broken, deck.expected, 0, deck.blocks)


def test_block_not_asked_for_fails(printed):
    text, deck = printed
    with pytest.raises(RunError, match="block p0_s0 is not one of the deck's"):
        parse_log(text, (), 0, ())


# A failed op belongs to its block, and the rest of the run stands

@pytest.fixture(scope="module")
def failed_op():
    """The recorded log of the six cells at tt, cut to the blocks beside the one whose op failed, and the blocks of the
    deck that wrote it, rebuilt as record.py builds it."""
    from pileguard import cells, config, states

    settings = config.load()
    chosen = cells.load_cells(list(settings.cells))
    deck = states.leakage_deck(settings, "tt", chosen, 0, states.chunk_instances(chosen, states.reference_sizes(chosen)))
    text = read("cells_tt_op_failed")
    kept = tuple(block for block in deck.blocks if f"pg block {block[0]}\n" in text)
    return text, kept


def test_failed_op_names_its_block(failed_op):
    text, blocks = failed_op
    assert [name for name, _ in blocks] == ["p1_s36", "p1_s37", "p1_s38"]
    with pytest.raises(RunError) as raised:
        parse_log(text, [key for _, probes in blocks for key, _ in probes], 0, blocks)
    error = raised.value
    print(error)
    assert error.ops_only
    assert list(error.failed) == ["p1_s37"]
    assert any("transient op" in reason for reason in error.failed["p1_s37"])
    assert sorted(error.values) == sorted(key for name, probes in blocks if name != "p1_s37" for key, _ in probes)


def test_failure_outside_an_op_fails_the_run(failed_op):
    text, blocks = failed_op
    moved = text.replace("Warning: source stepping failed\n", "").replace("pg end p1_s38\n",
                                                                        "pg end p1_s38\nWarning: source stepping failed\n")
    with pytest.raises(RunError) as raised:
        parse_log(moved, [key for _, probes in blocks for key, _ in probes], 0, blocks)
    assert not raised.value.ops_only
    assert "source stepping failed" in raised.value.reasons[0]
