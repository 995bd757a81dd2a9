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
    instances = [states.cell_instance(f"i{k}", chosen[0], vector) for k, vector in enumerate(chosen[0].vectors())]
    instances += [states.device_instance(f"r{k}", *size) for k, size in enumerate(states.reference_sizes(chosen))]
    settings = config.load(overrides={"sections": ["tt"], "temperatures": [25], "supplies": ["nominal"]})
    return read("nand2_1_block_tt_25C_1v80"), states.leakage_deck(settings, "tt", chosen, 0, instances)


def test_good_block(printed):
    text, deck = printed
    values = parse_log(text, deck.expected, 0, deck.blocks)
    assert len(values) == 24
    assert values["i0_i_vpwr_a_p0"] == pytest.approx(3.2606729816e-14, rel=1e-10, abs=0)
    assert values["r1_i_well_a_p0"] == pytest.approx(1.5090706462e-12, rel=1e-10, abs=0)


@pytest.mark.parametrize("old, new, reason", [
    ("i(vi2_vgnd) = 8.5723685323e-14\n", "", r"prints i\(vi2_vnb\) where i\(vi2_vgnd\) of i2_i_vgnd_a_p0 is due"),
    ("i(vr1_well) = 1.5090706462e-12\n", "", "block p0 printed 23 of its 24 values"),
    ("i(vi1_vpb) = -6.245004514e-17\ni(vi1_vgnd)", "i(vi1_vgnd) = 1.1310630141e-13\ni(vi1_vpb)",
     r"prints i\(vi1_vgnd\) where i\(vi1_vpb\)"),
    ("i(vi1_vpwr) = 1.2319225501e-13", "i(vi1_vpwr) = 1.23192x5501e-13", "garbled value .*1.23192x5501e-13"),
    ("i(vi1_vpwr) = 1.2319225501e-13", "i(vi1_vpwr) = nan", "garbled value"),
    ("i(vi1_vpwr) = 1.2319225501e-13", "i(vi1_vpwr) 1.2319225501e-13", r"unparsed line .* in block p0"),
    ("pg end p0\n", "", "block p0 has no end line"),
    ("pg end p0\n", "pg end p0\npg block p0\npg end p0\n", "block p0 printed twice"),
    ("pg block p0\n", "pg block p9\n", "block p9 is not one of the deck's"),
    ("v(out_i3) = 8.4828329397e-09\n", "v(out_i3) = 8.4828329397e-09\npg block p0\n", "opens inside block p0"),
    ("pg end p0\n", "i(vr1_well) = 1.5090706462e-12\npg end p0\n", "prints more than its 24 values"),
])
def test_broken_block_fails(printed, old, new, reason):
    text, deck = printed
    broken = text.replace(old, new, 1)
    assert broken != text
    with pytest.raises(RunError, match=reason):
        parse_log(broken, deck.expected, 0, deck.blocks)


def test_block_not_asked_for_fails(printed):
    text, deck = printed
    with pytest.raises(RunError, match="block p0 is not one of the deck's"):
        parse_log(text, (), 0, ())
