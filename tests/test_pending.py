# Listed misses against the pending list
import pytest

from pileguard import pending

LIST = """pileguard:liberty:ff_100C_1v95/present   left out until the kit comparison decides it
miss:*   a test case that fails stays in
miss:stack-convergence:pfet_g5v0d10v5/4:tt_025C_1v28   12.092 fA in the matrix and 11.98 fA alone
unbuilt:diff   the diff of two configurations is not built yet
"""


@pytest.fixture
def listed(tmp_path):
    path = tmp_path / "pending"
    path.write_text(LIST)
    return path


def write(tmp_path, text):
    path = tmp_path / "misses.txt"
    path.write_text(text)
    return path


def test_listed_misses_pass(tmp_path, listed, capsys):
    misses = write(tmp_path, "miss:stack-convergence:pfet_g5v0d10v5/4:tt_025C_1v28   12.1 fA and 12.0 fA\n")
    assert pending.main([str(misses), str(listed), "miss:stack-"]) == 0
    assert "1 misses under miss:stack-, 1 of them listed, 0 stale rows" in capsys.readouterr().out


def test_unlisted_miss_fails(tmp_path, listed, capsys):
    misses = write(tmp_path, "miss:stack-convergence:pfet_g5v0d10v5/4:tt_025C_1v28   a\n"
                             "miss:stack-order:nfet_01v8/3:tt_025C_1v80   b\n")
    assert pending.main([str(misses), str(listed), "miss:stack-"]) == 1
    assert "miss:stack-order:nfet_01v8/3:tt_025C_1v80 is missed and not listed" in capsys.readouterr().err


def test_stale_row_fails(tmp_path, listed, capsys):
    misses = write(tmp_path, "")
    assert pending.main([str(misses), str(listed), "miss:stack-"]) == 1
    assert "miss:stack-convergence:pfet_g5v0d10v5/4:tt_025C_1v28 is listed" in capsys.readouterr().err


def test_rows_outside_the_prefix_are_not_compared(tmp_path, listed):
    assert pending.compare({}, pending.read(listed), "miss:stack-order:") == ([], [])


@pytest.mark.parametrize("found, listed, result", [({"a:1": "x"}, {"a:2": "y"}, (["a:1"], ["a:2"])),
                                                   ({"a:2": "x"}, {"a:1": "y"}, (["a:2"], ["a:1"]))])
def test_compare_both_ways(found, listed, result):
    assert pending.compare(found, listed, "a:") == result


def test_miss_outside_the_prefix_refused(tmp_path, listed, capsys):
    misses = write(tmp_path, "miss:cell-order:nand2_1   a\n")
    assert pending.main([str(misses), str(listed), "miss:stack-"]) == 2
    assert "not under miss:stack-" in capsys.readouterr().err


@pytest.mark.parametrize("text, reason", [("miss:stack-order:nfet_01v8/3\n", "a row is a key and its reason"),
                                          ("a   x\na   y\n", "a stands twice")])
def test_garbled_list_refused(tmp_path, text, reason):
    with pytest.raises(ValueError, match=reason):
        pending.read(write(tmp_path, text))


def test_missing_file_fails(tmp_path, listed, capsys):
    assert pending.main([str(tmp_path / "absent.txt"), str(listed), "miss:stack-"]) == 2
    assert "absent.txt not found" in capsys.readouterr().err


def test_empty_prefix_refused():
    with pytest.raises(ValueError, match="a prefix is needed"):
        pending.compare({}, {}, "")
