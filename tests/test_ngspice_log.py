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
    with pytest.raises(RunError, match="transient op"):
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
