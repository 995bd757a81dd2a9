# Stack figures
import re

import pytest

from pileguard import figures

PNG = b"\x89PNG\r\n\x1a\n"
STAMP = "pileguard stacks, configuration stacks_quick, sha256 of the test run"


def draw(stack_run, folder, frame=None, orders=None):
    quick, whole, all_orders, _, _ = stack_run
    folder.mkdir()
    return figures.stack_figures(whole if frame is None else frame, all_orders if orders is None else orders,
                                 quick, folder, STAMP)


def test_three_figures_per_section(stack_run, tmp_path):
    quick = stack_run[0]
    paths = draw(stack_run, tmp_path / "figures")
    assert [path.name for path in paths] == [f"{kind}_{section}.png" for section in quick.sections
                                             for kind in ("nodes", "xs", "sn")]
    for path in paths:
        size = path.stat().st_size
        print(f"{path.name}: {size} bytes")
        assert path.read_bytes()[:8] == PNG
        assert size < 200_000


def test_rerun_writes_same_bytes(stack_run, tmp_path):
    first = draw(stack_run, tmp_path / "first")
    again = draw(stack_run, tmp_path / "again")
    for one, other in zip(first, again):
        print(f"comparing two writes of {one.name}")
        assert one.read_bytes() == other.read_bytes()


@pytest.mark.parametrize("subject, vector, quantity", [
    ("pfet_01v8_hvt/4", "1111", "v_node2_v"),
    ("nfet_01v8/4", "0101", "xs"),
    ("nfet_01v8/3", "000", "s_n_channel"),
])
def test_missing_row_is_named(stack_run, tmp_path, subject, vector, quantity):
    frame = stack_run[1]
    kept = frame[~((frame.subject == subject) & (frame.vector == vector) & (frame.quantity == quantity))]
    assert len(kept) == len(frame) - 1
    with pytest.raises(ValueError, match=re.escape(f"lacks {quantity} of {subject} at vector {vector}, tt, 1.80 V, 25 C")):
        draw(stack_run, tmp_path / "figures", frame=kept)


def test_missing_node_order_is_named(stack_run, tmp_path):
    orders = stack_run[2]
    kept = orders[orders.subject != "nfet_01v8/4"]
    with pytest.raises(ValueError, match=re.escape("node order table lacks nfet_01v8/4 at tt, 1.80 V, 25 C")):
        draw(stack_run, tmp_path / "figures", orders=kept)


def test_all_on_vector_is_not_needed(stack_run, tmp_path):
    # The all-on four-stacks conduct, so the table holds their on current and no Xs
    frame = stack_run[1]
    all_on = (((frame.subject == "nfet_01v8/4") & (frame.vector == "1111"))
              | ((frame.subject == "pfet_01v8_hvt/4") & (frame.vector == "0000")))
    quantities = set(frame[all_on].quantity)
    assert "i_on_a" in quantities and not {"xs", "i_leak_a"} & quantities
    assert len(draw(stack_run, tmp_path / "figures")) == 3
