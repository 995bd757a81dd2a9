# End line of written tables
import pytest

from pileguard import diffusion, results, seal
from pileguard.errors import ConfigError


def small_table(path):
    rows = [results.row("table", "nand2_1", vector, "tt", supply, 25.0, "i_leak_a", current, results.RESOLVED)
            for vector, current in (("00", 3.25e-14), ("01", 1.5572552795e-11)) for supply in (1.28, 1.8)]
    return results.write(results.table(rows), path, ["pileguard table, made up for the end line tests"])


def test_written_table_reads_back(tmp_path):
    path = small_table(tmp_path / "table.csv")
    frame = results.read(path)
    print(path.read_text())
    assert len(frame) == 4 and frame.value.iloc[-1] == 1.5572552795e-11
    assert frame.attrs["header"] == ["pileguard table, made up for the end line tests"]
    assert seal.END.fullmatch(path.read_text().splitlines(keepends=True)[-1])


def test_table_cut_at_any_byte_refused(tmp_path):
    whole = small_table(tmp_path / "table.csv").read_bytes()
    path = tmp_path / "cut.csv"
    for length in range(len(whole)):
        path.write_bytes(whole[:length])
        with pytest.raises(seal.TableError):
            results.read(path)
    print(f"{len(whole)} cut points, every one refused")


@pytest.mark.parametrize("old, new", [("e-11", "e+11"), ("3.25e-14", "3.26e-14"), ("nand2_1,00", "nand2_1,11"),
                                      ("\n", "\r\n")])
def test_edited_table_refused(tmp_path, old, new):
    path = small_table(tmp_path / "table.csv")
    text = path.read_text()
    assert old in text
    path.write_bytes(text.replace(old, new, 1).encode())
    with pytest.raises(seal.TableError, match="no longer matches the digest of its end line"):
        results.read(path)


@pytest.mark.parametrize("damage, message", [
    ("appended", "lacks its end line"),
    ("no end line", "lacks its end line"),
    ("two end lines", "no longer matches the digest"),
    ("garbled end line", "lacks its end line"),
    ("empty", "is empty"),
    ("header only", "holds no column line"),
])
def test_damaged_end_refused(tmp_path, damage, message):
    path = small_table(tmp_path / "table.csv")
    text = path.read_text()
    body, end = text[:text.rindex("# end")], text[text.rindex("# end"):]
    changed = {"appended": text + "table,nand2_1,11,tt,1.8,25.0,i_leak_a,1e-14,current,resolved\n",
               "no end line": body,
               "two end lines": text + end,
               "garbled end line": body + end.replace("sha256", "sha-256"),
               "empty": "",
               "header only": seal.sealed("# pileguard table, header alone\n")}[damage]
    path.write_text(changed)
    with pytest.raises(seal.TableError, match=message):
        results.read(path)


def test_sealing_needs_a_last_line_break():
    with pytest.raises(ValueError, match="must end with a line break"):
        seal.sealed("study,subject")


def test_cut_diffusion_table_refused(tmp_path):
    whole = (diffusion.folder() / diffusion.DEVICE_FILE).read_bytes()
    path = tmp_path / diffusion.DEVICE_FILE
    refused = 0
    for length in range(len(whole) - 300, len(whole)):
        path.write_bytes(whole[:length])
        diffusion.read_devices.cache_clear()
        with pytest.raises(ConfigError):
            diffusion.read_devices(str(path))
        refused += 1
    print(f"{refused} cut points of {diffusion.DEVICE_FILE}, every one refused")

    # The whole table reads
    path.write_bytes(whole)
    diffusion.read_devices.cache_clear()
    assert diffusion.read_devices(str(path))


def test_seal_command_refuses_a_sealed_table(tmp_path, capsys):
    path = small_table(tmp_path / "table.csv")
    assert seal.main([str(path)]) == 2
    assert "already ends with an end line" in capsys.readouterr().err
    assert seal.main([]) == 2
