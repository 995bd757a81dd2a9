# Stack matrix
import re
import string
from types import SimpleNamespace

import pandas as pd
import pytest

from conftest import ROOT, STACKS_QUICK, at_nominal, close
from pileguard import cli, config, convergence, decks, diffusion, kit, mechanism, pending, pool, results, stacks, states
from pileguard.devices import FLAVOURS
from pileguard.errors import ConfigError

STEP = 10e-6
CURRENT = 1e-16


# Node order rule, on the limits of the locked [node_order]

def test_limits_are_the_locked_ones():
    assert config.tolerances()["node_order"] == {"min_step_v": STEP, "min_current_a": CURRENT}


def judge(nodes, current=1e-14, supply=1.8):
    return stacks.node_order(supply, nodes, current, STEP, CURRENT)


def test_falling_order_passes():
    order = judge([0.05, 0.006, 0.0016])
    assert order.verdict == stacks.PASS
    assert order.steps == pytest.approx((1.75, 0.044, 0.0044, 0.0016))


@pytest.mark.parametrize("step, verdict", [(10.1e-6, stacks.PASS), (9.9e-6, stacks.NOT_JUDGED)])
def test_step_at_the_limit(step, verdict):
    # The last step, node 2 to the rail, just past and just short of 10 uV
    order = judge([0.05, step])
    print(f"step {step:g} V: {order.verdict} ({order.reason})")
    assert order.verdict == verdict
    assert order.least_step == close(step)


@pytest.mark.parametrize("step, verdict", [(10.1e-6, stacks.PASS), (9.9e-6, stacks.NOT_JUDGED)])
def test_step_from_the_supply_at_the_limit(step, verdict):
    # A pfet stack's first node sits just under the supply
    order = judge([1.8 - step, 0.5], supply=1.8)
    assert order.verdict == verdict


@pytest.mark.parametrize("current, verdict", [(1.01e-16, stacks.PASS), (0.99e-16, stacks.NOT_JUDGED),
                                              (1e-16, stacks.NOT_JUDGED), (-1e-14, stacks.NOT_JUDGED)])
def test_current_at_the_limit(current, verdict):
    order = judge([0.05, 0.006], current=current)
    print(f"current {current:g} A: {order.verdict} ({order.reason})")
    assert order.verdict == verdict


def test_reversed_order_fails():
    order = judge([0.0016, 0.006, 0.05])
    assert order.verdict == stacks.FAIL
    assert order.reason.startswith("node2 lies")


def test_one_swapped_pair_fails():
    order = judge([0.05, 0.0016, 0.006])
    assert order.verdict == stacks.FAIL
    assert order.reason == f"node3 lies {0.006 - 0.0016:.3g} V above node2"


def test_node_above_the_supply_fails():
    order = judge([1.81, 0.05])
    assert order.verdict == stacks.FAIL
    assert "node1 lies" in order.reason and "above supply" in order.reason


def test_node_below_the_rail_fails():
    order = judge([0.05, -0.001])
    assert order.verdict == stacks.FAIL
    assert "rail lies" in order.reason and "above node2" in order.reason


@pytest.mark.parametrize("nodes", [[0.05, 0.02], [0.05, 0.03]])
def test_least_step_in_either_order(nodes):
    # Steps of 30 and 20 mV in both orders give 20 mV, whichever position it holds
    order = judge(nodes)
    assert order.least_step == close(0.02)
    assert order.verdict == stacks.PASS


def test_least_step_of_unequal_small_steps_in_both_orders():
    first = judge([0.05, 0.05 - 9e-6, 20e-6])
    second = judge([0.05, 0.05 - 20e-6, 9e-6])
    assert first.least_step == close(9e-6, rel=1e-6) and first.verdict == stacks.NOT_JUDGED
    assert second.least_step == close(9e-6, rel=1e-6) and second.verdict == stacks.NOT_JUDGED


@pytest.mark.parametrize("supply, nodes, current", [(1.8, [], 1e-14), (1.8, [float("nan")], 1e-14),
                                                    (1.8, [0.05], float("inf")), (0, [0.05], 1e-14),
                                                    (1.8, ["0.05"], 1e-14), (None, [0.05], 1e-14)])
def test_garbled_input_refused(supply, nodes, current):
    with pytest.raises(ValueError):
        stacks.node_order(supply, nodes, current, STEP, CURRENT)


# Stacking factor and S_n

def test_stacking_hand_numbers():
    xs = stacks.stacking(2, 100e-15, {"00": 25e-15, "01": 50e-15, "10": 40e-15})
    assert xs == {"00": close(8.0), "01": close(4.0), "10": close(5.0)}
    assert stacks.s_n(100e-15, 25e-15) == close(0.25)


@pytest.mark.parametrize("single, currents", [(0.0, {"00": 1e-15}), (-1e-15, {"00": 1e-15}),
                                              (1e-15, {"00": 0.0}), (1e-15, {"00": 1e-15, "01": -1e-16})])
def test_stacking_refuses_non_positive_currents(single, currents):
    with pytest.raises(ValueError):
        stacks.stacking(2, single, currents)


def test_vectors_and_off_vector():
    nfet = stacks.Stack(FLAVOURS["nfet_01v8"], 3)
    pfet = stacks.Stack(FLAVOURS["pfet_01v8"], 3)
    assert nfet.vectors() == ["000", "001", "010", "011", "100", "101", "110", "111"]
    assert (nfet.off_vector, pfet.off_vector) == ("000", "111")
    assert (nfet.on_count("011"), pfet.on_count("011")) == (2, 1)
    assert "111" not in nfet.leaking() and "000" not in pfet.leaking() and len(nfet.leaking()) == 7


# Deck wiring

def test_nfet_stack_wiring():
    instance = stacks.stack_instance("s0", stacks.Stack(FLAVOURS["nfet_01v8"], 2), "01")
    lines = [line for line in instance.lines if not line.startswith("*")]
    assert lines == ["vs0_drn sup s0_d dc 0", "vs0_src s0_s 0 dc 0", "vs0_blk s0_b 0 dc 0",
                     "vs0_blk1 s0_b1 s0_b dc 0", "vs0_blk2 s0_b2 s0_b dc 0",
                     "xs0m1 s0_d 0 s0_n1 s0_b1 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.08775 pd=1.88 ps=0.92",
                     "xs0m2 s0_n1 sup s0_s s0_b2 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.08775 as=0.1885 pd=0.92 ps=1.88"]
    assert instance.probes["i_bulk2_a"] == "i(vs0_blk2)" and instance.probes["i_bulk_a"] == "i(vs0_blk)"


def test_pfet_stack_wiring():
    instance = stacks.stack_instance("s0", stacks.Stack(FLAVOURS["pfet_g5v0d10v5"], 2), "10")
    lines = [line for line in instance.lines if not line.startswith("*")]
    assert lines == ["vs0_sup sup s0_v dc 0", "vs0_src s0_v s0_s dc 0", "vs0_well s0_v s0_w dc 0", "vs0_drn s0_d 0 dc 0",
                     "vs0_well1 s0_w s0_w1 dc 0", "vs0_well2 s0_w s0_w2 dc 0",
                     "xs0m1 s0_n1 sup s0_s s0_w1 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58",
                     "xs0m2 s0_d 0 s0_n1 s0_w2 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58"]
    assert instance.probes["i_well1_a"] == "i(vs0_well1)" and instance.probes["i_well_a"] == "i(vs0_well)"


@pytest.mark.parametrize("name", ["nfet_01v8", "pfet_01v8_hvt"])
def test_stack_devices_carry_end_and_internal_geometry(name):
    # Device k's supply-side terminal is the nfet's drain and the pfet's source
    flavour = FLAVOURS[name]
    end, internal = (diffusion.device_sides()[(name, flavour.w, flavour.l)][place][0] for place in ("end", "internal"))
    instance = stacks.stack_instance("s0", stacks.Stack(flavour, 4), "0000" if flavour.polarity == "n" else "1111")
    found = [kit.parse_device(line) for line in instance.lines if line.startswith("xs0m")]
    upper = [end, internal, internal, internal]
    lower = [internal, internal, internal, end]
    for device, top, bottom in zip(found, upper, lower):
        print(device.name, device.drain, device.source, device.geometry)
        supply_side, rail_side = (device.geometry.drain, device.geometry.source) if flavour.polarity == "n" else \
            (device.geometry.source, device.geometry.drain)
        assert (supply_side, rail_side) == (top, bottom)
    assert end != internal


def test_one_deep_stack_is_the_single_device():
    flavour = FLAVOURS["pfet_01v8"]
    instance = stacks.stack_instance("s0", stacks.Stack(flavour, 1), "1")
    (line,) = [line for line in instance.lines if line.startswith("xs0m")]
    assert kit.parse_device(line).geometry == diffusion.single_device(flavour.name, flavour.w, flavour.l)


@pytest.mark.parametrize("vector", ["0", "012", "0a", ""])
def test_garbled_vector_refused(vector):
    with pytest.raises(ValueError, match="is not 2 gate levels"):
        stacks.stack_instance("s0", stacks.Stack(FLAVOURS["nfet_01v8"], 2), vector)


@pytest.mark.parametrize("section, supply, temp, name", [("tt", 1.8, 25.0, "tt_025C_1v80"), ("ss", 1.28, -40.0, "ss_n40C_1v28"),
                                                         ("ff", 1.95, 100.0, "ff_100C_1v95"), ("tt", 1.28, 125.0, "tt_125C_1v28"),
                                                         ("tt", 1.8, 0.0, "tt_000C_1v80")])
def test_point_names(section, supply, temp, name):
    assert stacks.point_name(section, supply, temp) == name


# Planning

def test_default_matrix_is_one_deck_per_flavour_and_section():
    default = config.load()
    planned = stacks.plan(default)
    assert [(section, name) for section, name, *_ in planned] == [(section, name) for section in default.sections
                                                                  for name in default.devices]
    for section, name, instances, _ in planned:
        devices = sum(len([line for line in instance.lines if line.startswith("x")]) for instance in instances)
        assert {instance.stack.flavour.name for instance in instances} == {name}
        assert devices == 98
    print(f"default matrix: 98 devices in each of {len(planned)} decks")


def control_lines(deck):
    return deck.text.split("\n.control\n", 1)[1].splitlines()


def test_planned_decks_power_each_vector_alone_and_print_the_terms():
    planned = stacks.plan(config.load(overrides={"sections": ["tt"]}))
    points = config.load().stack_points()
    for section, name, instances, deck in planned:
        by_label = {instance.label: instance for instance in instances}

        # Follow the supply of every instance through the control block
        powered, checked = set(), 0
        for line in control_lines(deck):
            setting = re.fullmatch(r"alter v(s\d+)_on dc=(\S+)", line)
            if setting:
                (powered.add if setting[2] != "0" else powered.discard)(setting[1])
            op = re.fullmatch(r'echo "pg op p\d+_(s\d+)"', line)
            if op:
                assert powered == {op[1]}, (deck.name, line, powered)
                checked += 1
        assert checked == len(instances) * len(points)

        # Check the terms of every device of each all-off stack, and of no other
        for block, probes in deck.blocks:
            instance = by_label[block.split("_", 1)[1]]
            keys = {key for key, _ in probes}
            terms = {f"{instance.label}_m{k}_{term}_{block.split('_')[0]}" for k in range(1, instance.stack.depth + 1)
                     for term in mechanism.TERMS}
            if instance.vector == instance.stack.off_vector:
                assert terms <= keys, (deck.name, block)
            else:
                assert not any("_m1_id_" in key for key in keys), (deck.name, block)

        # Check the gate terms of the single device, in the first block alone
        gates = [(block, key) for block, probes in deck.blocks for key, _ in probes if key.endswith("_gate")]
        first = deck.blocks[0][0]
        assert by_label[first.split("_", 1)[1]].stack.depth == 1
        assert gates == [(first, f"s0_m1_{term}_gate") for term in mechanism.GATE_TERMS]
        print(f"{deck.name}: {checked} ops, each with its own vector powered; gate terms in {first}")


def test_flavour_at_the_device_cap_accepted():
    planned = stacks.plan(config.load(overrides={"deck": {"max_devices": 98}, "sections": ["tt"]}))
    assert len(planned) == 6


def test_flavour_larger_than_deck_refused():
    with pytest.raises(ConfigError, match="deck.max_devices = 97 is less than the 98 devices of the nfet_01v8 stacks of "
                                          "depths 1, 2, 3, 4"):
        stacks.plan(config.load(overrides={"deck": {"max_devices": 97}}))


def test_flavour_missing_from_model_refused_before_any_deck(project_copy):
    with pytest.raises(ConfigError, match="no_devices.lib.spice defines no sky130_fd_pr__nfet_01v8 in section tt, and devices lists nfet_01v8"):
        stacks.run(config.load(["tests/cases/configs/no_devices.toml"]))
    assert not (project_copy / "build" / "runs").exists()


def test_flavour_missing_from_one_section_refused_before_any_deck(project_copy):
    with pytest.raises(ConfigError, match="empty_section.lib.spice defines no sky130_fd_pr__nfet_01v8 in section b, and devices lists nfet_01v8$"):
        stacks.run(config.load(["tests/cases/configs/empty_section.toml"]))
    assert not (project_copy / "build" / "runs").exists()


# Command line

@pytest.mark.parametrize("case, reason", [("unknown_flavour", "unknown device flavour 'nokit_nfet'"),
                                          ("stack_depth_0", "stacks.depths holds 0"),
                                          ("stack_depth_5", "stacks.depths holds 5")])
def test_refused_from_the_command_line(project_copy, capsys, case, reason):
    assert cli.main(["stacks", "--config", f"tests/cases/configs/{case}.toml"]) == 2
    error = capsys.readouterr().err
    print(error, end="")
    assert error.startswith(f"pileguard stacks: error: tests/cases/configs/{case}.toml: {reason}")
    assert not (project_copy / "build" / "stacks").exists()


def test_rerun_from_the_cache_with_zero_difference(project_copy, capsys):
    print("running the quick stack matrix on an empty cache")
    code = cli.main(["stacks", "--config", str(STACKS_QUICK)])
    first = {path.name: path.read_bytes() for path in sorted((project_copy / "build" / "stacks").iterdir())}
    assert {"stacks.csv", "node_order.csv", "paths.csv", "convergence.csv", "report.txt", "sn_tt.png"} <= set(first)
    assert "stacks: 6 decks, 0 from the cache, 6 to run" in capsys.readouterr().out
    print(f"exit {code}, misses:\n{first['misses.txt'].decode()}")
    assert code == (1 if first["misses.txt"] else 0)

    # Rerun with nothing changed
    print("running it again")
    assert cli.main(["stacks", "--config", str(STACKS_QUICK)]) == code
    assert "stacks: 6 decks (0 run, 6 from the cache)" in capsys.readouterr().out
    again = {path.name: path.read_bytes() for path in sorted((project_copy / "build" / "stacks").iterdir())}
    assert again == first


# Measured stacks against a second simulation and a hand calculation

def test_nand2_00_matches_nfet_2_stack(quick_run, stack_run):
    _, _, cell_frame, _ = quick_run
    _, frame, _, _, _ = stack_run
    nand2 = at_nominal(cell_frame, "nand2_1")["00", "i_leak_a"]
    stack = at_nominal(frame, "nfet_01v8/2")["00", "i_leak_a"]
    print(f"nand2_1 00: {nand2 * 1e15:.5g} fA, nfet_01v8/2 00: {stack * 1e15:.5g} fA")
    assert stack == close(nand2, rel=0.01)


@pytest.mark.parametrize("flavour, subject", [("nfet_01v8", "nfet_01v8 w=0.65 l=0.15"),
                                              ("pfet_01v8_hvt", "pfet_01v8_hvt w=1 l=0.15")])
def test_single_device_matches_cell_reference(quick_run, stack_run, flavour, subject):
    # The cells study measures the same off device in its own deck, terminal by terminal
    _, _, cell_frame, _ = quick_run
    _, frame, _, _, _ = stack_run
    reference = at_nominal(cell_frame, subject)["0"]
    single = at_nominal(frame, f"{flavour}/1")
    off = "0" if flavour.startswith("nfet") else "1"
    for quantity in reference.index:
        print(f"{flavour} {quantity}: stack {single[off, quantity] * 1e15:.5g} fA, cell reference {reference[quantity] * 1e15:.5g} fA")
        assert single[off, quantity] == close(reference[quantity], rel=1e-3)


def printed_row(text, name):
    match = re.search(rf"(?m)^{re.escape(name)}\s+(.*)$", text)
    assert match, f"report has no row {name}"
    return [word if word == "below" else float(word.rstrip("*sb")) for word in match[1].split()]


def test_s_n_and_xs_against_hand_calculation(stack_run):
    quick, frame, orders, sample, _ = stack_run
    text = stacks.report(frame, orders, stacks.current_paths(frame, quick), sample, quick)
    print(text)

    # Take I_1 and the all-off currents as the report prints them, in fA to four digits
    i_1, s_2, s_3, s_4, ch_2, ch_3, ch_4, xs_2, xs_3, xs_4 = printed_row(text, "nfet_01v8")
    paths = {depth: printed_row(text, f"nfet_01v8/{depth}") for depth in (1, 2, 3, 4)}
    assert paths[1][0] == close(i_1)
    for depth, s_printed, channel_printed, xs_printed in ((2, s_2, ch_2, xs_2), (3, s_3, ch_3, xs_3), (4, s_4, ch_4, xs_4)):
        s_hand = paths[depth][0] / i_1
        xs_hand = depth * i_1 / paths[depth][0]
        channel_hand = paths[depth][1] / paths[1][1]
        print(f"S_{depth}: hand {s_hand:.5g}, printed {s_printed}; channel S_{depth}: hand {channel_hand:.5g}, "
              f"printed {channel_printed}; Xs_{depth}: hand {xs_hand:.5g}, printed {xs_printed}")
        assert s_printed == close(s_hand, rel=2e-3)
        assert xs_printed == close(xs_hand, rel=2e-3)
        # The channel factor is printed to four decimals, so a small one is held to its last digit
        assert channel_printed == pytest.approx(channel_hand, rel=2e-3, abs=5e-5)


def test_channel_s_n_of_nfet_2_stack_against_hand_calculation(stack_run):
    _, frame, _, _, _ = stack_run
    two, one = at_nominal(frame, "nfet_01v8/2"), at_nominal(frame, "nfet_01v8/1")
    hand = two["00", "i_source_a"] / one["0", "i_source_a"]
    print(f"nfet_01v8/2 at tt, 1.80 V, 25 C: channel {two['00', 'i_source_a'] * 1e15:.5g} fA, single "
          f"{one['0', 'i_source_a'] * 1e15:.5g} fA, hand S_2 {hand:.5g}, table {two['00', 's_n_channel']:.5g}; "
          f"supply S_2 {two['00', 's_n']:.5g}")
    assert two["00", "s_n_channel"] == close(hand)

    # The channel and supply factors differ by 10% at this point, so a swap of the two would show
    assert abs(two["00", "s_n_channel"] - two["00", "s_n"]) > 0.05 * two["00", "s_n"]


def test_pfet_leakage_counts_source_and_well(stack_run):
    # The supply current is measured by a source of its own, which feeds the top source and the n-well
    _, frame, _, _, _ = stack_run
    for depth in (1, 4):
        values = at_nominal(frame, f"pfet_01v8_hvt/{depth}")["1" * depth]
        print(f"pfet_01v8_hvt/{depth}: supply {values['i_leak_a'] * 1e15:.6g} fA, source {values['i_source_a'] * 1e15:.6g} fA, "
              f"n-well {values['i_well_a'] * 1e15:.6g} fA")
        assert values["i_leak_a"] == close(values["i_supply_a"])
        assert values["i_leak_a"] == close(values["i_source_a"] + values["i_well_a"], rel=1e-3)
        assert values["i_well_a"] > 0.9 * values["i_leak_a"]


def test_nfet_leakage_is_the_drain_alone(stack_run):
    _, frame, _, _, _ = stack_run
    values = at_nominal(frame, "nfet_01v8/4")["0000"]
    assert values["i_leak_a"] == close(values["i_drain_a"])

    # Check that adding the bulk would show: it returns 1.5 of the drain's 4.1 fA
    assert values["i_bulk_a"] > 0.1 * values["i_drain_a"]


def test_all_on_stack_has_no_xs(stack_run):
    _, frame, _, _, _ = stack_run
    values = at_nominal(frame, "nfet_01v8/2")
    assert ("11", "i_on_a") in values.index and ("11", "i_leak_a") not in values.index
    assert ("11", "xs") not in values.index
    assert values["11", "i_on_a"] > 1e3 * values["00", "i_leak_a"]


def test_measured_node_order(stack_run):
    _, _, orders, _, _ = stack_run
    orders = orders[orders.temp_c == 25]
    verdicts = dict(zip(orders.subject, orders.verdict))
    print(verdicts)
    assert set(orders.verdict) <= {stacks.PASS, stacks.NOT_JUDGED}
    for subject in ("nfet_01v8/2", "nfet_01v8/3", "nfet_01v8/4", "pfet_01v8/2", "pfet_01v8/3", "pfet_01v8/4"):
        assert verdicts[subject] == stacks.PASS

    # A cold or hvt stack below the resolution is reported with its steps, not judged
    hvt = orders[orders.subject == "pfet_01v8_hvt/4"].iloc[0]
    assert hvt.verdict == stacks.NOT_JUDGED and len(hvt.steps_v.split()) == 4


def test_node_voltage_matches_nand2_internal_node(quick_run, stack_run, session_cache):
    # Probe the node between nand2_1's two nfets in state 00, in a deck of its own
    quick, cells, _, _ = quick_run
    _, frame, _, _, _ = stack_run
    nand2 = next(cell for cell in cells if cell.name == "nand2_1")
    instance = states.slot_states(states.cell_slot("c0", nand2), ["00"], 0)[0]
    instance.probes["v_node1_v"] = "v(xc0.n1)"
    deck = states.leakage_deck(quick, "tt", [nand2], 0, [instance])
    outcome, = pool.run_decks([deck], 1, session_cache, label="nand2_1 internal node")
    index = quick.points().index((25.0, 1.8))
    cell_node = outcome.values[f"s0_v_node1_v_p{index}"]
    stack_node = at_nominal(frame, "nfet_01v8/2")["00", "v_node1_v"]
    print(f"node between the nfets: nand2_1 00 {cell_node * 1e3:.5g} mV, nfet_01v8/2 00 {stack_node * 1e3:.5g} mV")
    assert stack_node == close(cell_node, rel=0.01)


def test_failed_node_order_exits_1_and_reports_it(project_copy, stack_run, session_cache, monkeypatch, capsys):
    # Judge every nfet_01v8/3 as failed, through the study as a user runs it
    judged = stacks.node_order

    def failing(supply, nodes, current, min_step, min_current):
        order = judged(supply, nodes, current, min_step, min_current)
        if len(nodes) == 2:
            return stacks.Order(stacks.FAIL, order.steps, order.current, "node2 lies 1 V above node1")
        return order

    monkeypatch.setattr(stacks, "node_order", failing)
    monkeypatch.setenv("PILEGUARD_CACHE", str(session_cache.folder))
    assert cli.main(["stacks", "--config", str(STACKS_QUICK)]) == 1
    error = capsys.readouterr().err
    print(error, end="")
    assert "stacks: MISSED miss:stack-order:nfet_01v8/3:tt_025C_1v80   node order fails, node2 lies 1 V above node1; steps " in error
    listed = pending.read(project_copy / "build" / "stacks" / "misses.txt")
    nominal = sorted(key for key in listed if key.startswith("miss:stack-order:") and key.endswith(":tt_025C_1v80"))
    assert nominal == [f"miss:stack-order:{subject}/3:tt_025C_1v80" for subject in ("nfet_01v8", "pfet_01v8", "pfet_01v8_hvt")]
    report = (project_copy / "build" / "stacks" / "report.txt").read_text()
    assert re.search(r"(?m)^nfet_01v8/3\s+fail\s", report)
    _, _, orders, _, _ = stack_run
    assert "Node order: " in report and f", {(orders.depth == 3).sum()} fail, " in report


def test_convergence_sample(stack_run):
    quick, _, _, sample, _ = stack_run
    assert len(sample) == 3 * 4 * len(quick.stack_points())
    sample = sample[sample.temp_c == 25]
    print(sample.to_string())
    assert set(sample.verdict) <= {stacks.PASS, stacks.NOT_JUDGED}
    assert (sample.verdict == stacks.PASS).sum() >= 10


def test_sample_decks_hold_fine_options():
    for section, instances, deck in stacks.sample_plan(config.load([STACKS_QUICK])):
        options = [line for line in deck.text.splitlines() if line.startswith(".options")]
        assert options == [f".options {convergence.FINE_OPTIONS}"]
        assert [instance.vector for instance in instances] == [instance.stack.off_vector for instance in instances]


# Resolution of channel and per-device currents, on made-up values of a stack whose channel is exactly 0 A

def nfet_two(node=0.05, channel=0.0, bulk=(2e-14, 1e-14), drain=3e-14):
    return {"i_drain_a": drain, "i_source_a": channel, "i_bulk_a": sum(bulk), "i_bulk1_a": bulk[0],
            "i_bulk2_a": bulk[1], "v_node1_v": node}


def judged_two(**values):
    stack = stacks.Stack(FLAVOURS["nfet_01v8"], 2)
    return stacks.resolution(stack, 1.8, nfet_two(**values), CURRENT, STEP)


def test_channel_of_exactly_0_a_is_below():
    judged = judged_two()
    print(judged["i_source_a"].reason)
    assert judged["i_source_a"].verdict == "below"
    assert judged["i_bulk1_a"].verdict == judged["i_bulk2_a"].verdict == "resolved"


@pytest.mark.parametrize("current, verdict", [(0.99e-16, "below"), (1.01e-16, "resolved"), (-0.99e-16, "below"),
                                              (-1.01e-16, "resolved")])
def test_per_device_current_at_100_aa(current, verdict):
    # A supply current of 30 fA puts the relative term at 0.3 aA, so 100 aA decides
    judged = judged_two(bulk=(2e-14, current))
    print(f"device 2 at {current:g} A: {judged['i_bulk2_a']}")
    assert judged["i_bulk2_a"].verdict == verdict
    assert judged["i_source_a"].verdict == "below"


@pytest.mark.parametrize("current, verdict", [(0.99e-14, "below"), (1.01e-14, "resolved")])
def test_per_device_current_at_the_relative_term(current, verdict):
    # A supply current of 1 nA puts the relative term at 10 fA, above 100 aA
    judged = judged_two(drain=1e-9, bulk=(1e-9, current))
    print(f"device 2 at {current:g} A beside 1 nA: {judged['i_bulk2_a']}")
    assert judged["i_bulk2_a"].verdict == verdict


@pytest.mark.parametrize("node, verdict", [(9.9e-6, "below"), (10.1e-6, "resolved")])
def test_bottom_device_junction_at_10_uv(node, verdict):
    # The bottom nfet's drain sits at node 1 and its source at the rail, so node 1 sets its junction current
    judged = judged_two(node=node)
    print(f"node 1 at {node:g} V: device 1 {judged['i_bulk1_a']}, device 2 {judged['i_bulk2_a']}")
    assert judged["i_bulk2_a"].verdict == verdict
    assert judged["i_bulk1_a"].verdict == "resolved"


@pytest.mark.parametrize("node, verdict", [(9.9e-6, "below"), (10.1e-6, "resolved")])
def test_channel_step_at_10_uv(node, verdict):
    judged = judged_two(node=node, channel=5e-15)
    assert judged["i_source_a"].verdict == verdict


@pytest.mark.parametrize("nodes, verdict", [((9e-6, 20e-6), "resolved"), ((20e-6, 9e-6), "resolved"),
                                            ((9e-6, 8e-6), "below"), ((8e-6, 9e-6), "below")])
def test_larger_junction_bias_decides_in_both_orders(nodes, verdict):
    # Device 2 of a three-stack spans node 1 and node 2; the larger of its two junction biases sets its current
    stack = stacks.Stack(FLAVOURS["nfet_01v8"], 3)
    values = {"i_drain_a": 3e-14, "i_source_a": 0.0, "i_bulk_a": 3e-14, "i_bulk1_a": 2e-14, "i_bulk2_a": 5e-15,
              "i_bulk3_a": 5e-15, "v_node1_v": nodes[0], "v_node2_v": nodes[1]}
    assert stacks.resolution(stack, 1.8, values, CURRENT, STEP)["i_bulk2_a"].verdict == verdict


@pytest.mark.parametrize("steps, verdict", [((9e-6, 20e-6), "below"), ((20e-6, 9e-6), "below"),
                                            ((20e-6, 30e-6), "resolved"), ((30e-6, 20e-6), "resolved")])
def test_least_step_decides_the_channel_in_both_orders(steps, verdict):
    # Node 1 and node 2 of a pfet three-stack sit these steps apart below the supply
    stack = stacks.Stack(FLAVOURS["pfet_01v8"], 3)
    first = 1.8 - steps[0]
    values = {"i_supply_a": 1.5e-14, "i_source_a": 5e-15, "i_well_a": 1e-14, "i_drain_a": 1.5e-14, "i_well1_a": 1e-15,
              "i_well2_a": 1e-15,
              "i_well3_a": 8e-15, "v_node1_v": first, "v_node2_v": first - steps[1]}
    assert stacks.resolution(stack, 1.8, values, CURRENT, STEP)["i_source_a"].verdict == verdict


def test_pfet_top_device_junction_near_the_supply():
    stack = stacks.Stack(FLAVOURS["pfet_01v8_hvt"], 2)
    values = {"i_supply_a": 1.5e-12, "i_source_a": 0.0, "i_well_a": 1.5e-12, "i_drain_a": 1.5e-12, "i_well1_a": 2e-15,
              "i_well2_a": 1.498e-12}
    for step, verdict in ((9.9e-6, "below"), (10.1e-6, "resolved")):
        judged = stacks.resolution(stack, 1.8, {**values, "v_node1_v": 1.8 - step}, CURRENT, STEP)
        assert judged["i_well1_a"].verdict == verdict
        assert judged["i_source_a"].verdict == "below"


@pytest.mark.parametrize("damage", [{"i_bulk2_a": float("nan")}, {"v_node1_v": float("inf")}, {"v_node1_v": "0.05"}])
def test_garbled_values_refused(damage):
    with pytest.raises(ValueError, match="cannot judge the resolution"):
        stacks.resolution(stacks.Stack(FLAVOURS["nfet_01v8"], 2), 1.8, {**nfet_two(), **damage}, CURRENT, STEP)


def test_missing_value_refused():
    values = nfet_two()
    del values["i_bulk2_a"]
    with pytest.raises(ValueError, match="without i_bulk2_a"):
        stacks.resolution(stacks.Stack(FLAVOURS["nfet_01v8"], 2), 1.8, values, CURRENT, STEP)


@pytest.mark.parametrize("single, stack, expected", [("below", "resolved", "below"), ("resolved", "below", "below"),
                                                     ("resolved", "resolved", "resolved")])
def test_channel_factor_forms_no_ratio_below_resolution(single, stack, expected):
    value, resolved = stacks.channel_factor(1e-13, stacks.Resolution(single, ""), 5e-15, stacks.Resolution(stack, ""))
    assert resolved == expected
    assert (value == close(0.05)) if expected == "resolved" else (value != value)


@pytest.mark.parametrize("node, reason", [(159e-6, "the bottom device has 159 uV across it, under 160 uV"),
                                          (161e-6, "")])
def test_starved_at_160_uv(node, reason):
    assert stacks.starved(stacks.Stack(FLAVOURS["nfet_01v8"], 2), 1.8, nfet_two(node=node)) == reason


def test_starved_pfet_is_judged_at_its_top_device():
    stack = stacks.Stack(FLAVOURS["pfet_01v8_hvt"], 3)
    values = {"v_node1_v": 1.8 - 150e-6, "v_node2_v": 1.79}
    assert stacks.starved(stack, 1.8, values) == "the top device has 150 uV across it, under 160 uV"
    assert stacks.starved(stack, 1.8, {**values, "v_node1_v": 1.8 - 170e-6}) == ""
    assert stacks.starved(stacks.Stack(FLAVOURS["pfet_01v8_hvt"], 1), 1.8, {}) == ""


# Measured current paths

def test_per_device_bulk_currents_sum_to_the_total(stack_run):
    _, frame, _, _, _ = stack_run
    table = frame.set_index(["subject", "vector", "section", "supply_v", "temp_c", "quantity"])["value"]
    checked = 0
    for (subject, vector, section, supply, temp), rows in frame.groupby(["subject", "vector", "section", "supply_v", "temp_c"]):
        stack = stacks.Stack(FLAVOURS[subject.split("/")[0]], int(subject.split("/")[1]))
        total = table[subject, vector, section, supply, temp, stacks.body_quantity(stack)]
        parts = sum(table[subject, vector, section, supply, temp, stacks.body_quantity(stack, k)]
                    for k in range(1, stack.depth + 1))
        assert parts == close(total, rel=1e-3), f"{subject} {vector}: devices {parts:.6g} A, total {total:.6g} A"
        checked += 1
    print(f"{checked} stacks and vectors: per-device body currents sum to the total within 0.1%")
    quick, *_ = stack_run
    lost = stacks.failed_ops(stack_run[2])
    assert checked == sum(2 ** depth for depth in (1, 2, 3, 4)) * 3 * len(quick.stack_points()) - len(lost)


def test_measured_channel_below_the_floor_gives_no_factor(stack_run):
    # The all-off pfet_01v8_hvt four-stack at tt, 1.80 V and 25 C reads a channel current of some current steps of
    # 2^-57 A at its top source, under the floor of 100 aA
    _, frame, _, _, _ = stack_run
    rows = frame[(frame.subject == "pfet_01v8_hvt/4") & (frame.vector == "1111") & (frame.section == "tt")
                 & (frame.supply_v == 1.8) & (frame.temp_c == 25)].set_index("quantity")
    print(rows[["value", "resolution"]].to_string())
    assert abs(rows.loc["i_source_a", "value"]) < 1e-16
    assert rows.loc["i_source_a", "resolution"] == "below"
    assert rows.loc["s_n_channel", "resolution"] == "below" and rows.loc["s_n_channel", "value"] != rows.loc["s_n_channel", "value"]
    assert rows.loc["s_n", "resolution"] == "-" and rows.loc["s_n", "value"] > 0.9


def test_current_paths_name_starved_stacks(stack_run):
    quick, frame, _, _, _ = stack_run
    paths = stacks.current_paths(frame, quick)
    paths = paths[paths.temp_c == 25]
    print(paths.to_string())
    assert len(paths) == 3 * 4
    # With the diffusion geometry of the layouts no stack starves at this point; test_starved_at_160_uv judges the rule
    starving = set(paths[paths.starved].subject)
    assert starving == set()
    assert (paths.channel_end_vds_v.abs() >= stacks.STARVED_V)[paths.depth > 1].all()


def test_bulk_split_of_nfet_4_stack_against_a_second_deck(stack_run, session_cache):
    # The all-off nfet_01v8 four-stack written out in a deck of its own, each bulk straight to 0 V through its own
    # source, with BSIM4's junction currents of every device printed
    quick, frame, _, _, _ = stack_run
    probes = {"i_drain_a": "i(vdrn)", "i_source_a": "i(vsrc)"}
    probes |= {f"i_bulk{k}_a": f"i(vb{k})" for k in range(1, 5)}
    for k in range(1, 5):
        probes |= {f"{name}{k}": f"@m.xm{k}.msky130_fd_pr__nfet_01v8[{name}]" for name in ("ibd", "ibs", "isub", "igidl")}
    second = SimpleNamespace(label="t", probes=probes)
    points = quick.stack_points()
    control, blocks = decks.control(points, [second])
    places = [("end", "internal"), ("internal", "internal"), ("internal", "internal"), ("internal", "end")]
    geometry = {f"geometry{k}": diffusion.device_geometry("nfet_01v8", 0.65, 0.15, *place).words()
                for k, place in enumerate(places, 1)}
    text = string.Template((ROOT / "tests" / "cases" / "decks" / "nfet4_bulk_split.sp").read_text()).substitute(
        section="tt", legend=decks.legend(points), model_file=quick.model_file, options=quick.options,
        supply=decks.number(points[0][1]), points="\n".join(control), **geometry)
    deck = decks.Deck("nfet4-bulk-split", text, decks.block_keys(blocks), quick.spiceinit(), blocks)
    outcome, = pool.run_decks([deck], 1, session_cache,
                              label="second deck")
    index = points.index((25.0, 1.8))
    values = {quantity: outcome.values[f"t_{quantity}_p{index}"] for quantity in probes}
    matrix = at_nominal(frame, "nfet_01v8/4")["0000"]

    # Compare each device's bulk current with the matrix
    for k in range(1, 5):
        quantity = f"i_bulk{k}_a"
        print(f"device {k} bulk: matrix {matrix[quantity] * 1e15:.5g} fA, second deck {values[quantity] * 1e15:.5g} fA")
        assert values[quantity] == close(matrix[quantity], rel=0.01)
    assert values["i_drain_a"] == close(matrix["i_drain_a"], rel=0.01)

    # Split the bulk current by junction: the top drain, then each internal node's two junctions
    junction = {name: abs(values[name]) for name in values if name[:3] in ("ibd", "ibs")}
    split = {"top drain junction": junction["ibd1"]}
    split |= {f"node {k} junctions": junction[f"ibs{k}"] + junction[f"ibd{k + 1}"] for k in range(1, 4)}
    split["impact ionisation"] = sum(abs(values[f"isub{k}"]) for k in range(1, 5))
    split["GIDL"] = sum(abs(values[f"igidl{k}"]) for k in range(1, 5))
    for name, current in split.items():
        print(f"  {name:20} {current * 1e15:9.4g} fA")
    total = sum(values[f"i_bulk{k}_a"] for k in range(1, 5))
    print(f"  {'sum':20} {sum(split.values()) * 1e15:9.4g} fA against {total * 1e15:.5g} fA through the bulk sources")
    assert sum(split.values()) == close(total, rel=0.01)


def test_sample_deck_powers_each_stack_alone():
    for section, instances, deck in stacks.sample_plan(config.load([STACKS_QUICK])):
        control = deck.text.split("\n.control\n", 1)[1].splitlines()
        powered, checked = set(), 0
        for line in control:
            setting = re.fullmatch(r"alter v(c\d+)_on dc=(\S+)", line)
            if setting:
                (powered.add if setting[2] != "0" else powered.discard)(setting[1])
            op = re.fullmatch(r'echo "pg op p\d+_(c\d+)"', line)
            if op:
                assert powered == {op[1]}, (section, line, powered)
                checked += 1
        assert checked == len(instances) * len(config.load([STACKS_QUICK]).stack_points())


# Split by mechanism

def test_split_of_nfet_2_stack_sums_to_its_supply_reading(session_cache):
    # Run the all-off nfet_01v8 two-stack alone at tt, 1.80 V and 25 C with BSIM4's terms of both devices
    quick = config.load([STACKS_QUICK], overrides={"stacks": {"temperatures": [25]}})
    stack = stacks.Stack(FLAVOURS["nfet_01v8"], 2)
    instance, = [instance for instance in stacks.flavour_instances(stack.flavour, [2]) if instance.vector == "00"]
    deck = stacks.stack_deck(quick, "tt", "nfet_01v8-2-split", [instance])
    print("running the all-off nfet_01v8 two-stack at tt, 1.80 V, 25 C")
    outcome, = pool.run_decks([deck], 1, session_cache, label="split deck")
    values = {key.removeprefix(f"{instance.label}_").removesuffix("_p0"): value for key, value in outcome.values.items()}
    terms = {f"m{k}": mechanism.device_terms(values, f"m{k}", "nfet_01v8/2") for k in (1, 2)}
    totals, judged, vds = stacks.split_stack(stack, 1.8, values, terms, CURRENT, STEP, "nfet_01v8/2", {})

    # Hand sum: the top device's channel, and its drain junction, GIDL and impact current, which the supply feeds
    top = terms["m1"]
    hand = top["id"] + top["igidl"] - top["ibd"] + top["isub"]
    print(f"id {top['id'] * 1e15:.5g} fA + igidl {top['igidl'] * 1e15:.5g} fA - ibd {top['ibd'] * 1e15:.5g} fA "
          f"+ isub {top['isub'] * 1e15:.5g} fA = {hand * 1e15:.5g} fA; drain {values['i_drain_a'] * 1e15:.5g} fA; "
          f"split {', '.join(f'{q} {v * 1e15:.5g} fA' for q, v in totals.items())}")
    assert totals == {"i_channel_a": close(top["id"]), "i_gidl_a": close(top["igidl"]),
                      "i_junction_a": close(-top["ibd"]), "i_impact_a": close(top["isub"])}
    assert hand == pytest.approx(values["i_drain_a"], rel=0, abs=CURRENT)
    assert judged["i_channel_a"] == results.RESOLVED
    assert vds["m1"] == close(1.8 - values["v_node1_v"]) and vds["m2"] == close(values["v_node1_v"])


NFET_ONLY = ROOT / "tests" / "cases" / "stack_nfet_tt_25c.toml"


@pytest.fixture(scope="module")
def nfet_run(session_cache):
    # Run the nfet_01v8 stacks at tt, 25 C and both supplies once per module
    quick = config.load([NFET_ONLY])
    print("running the nfet_01v8 stacks at tt, 25 C, 1.80 and 1.28 V")
    planned = stacks.plan(quick)
    outcomes = pool.run_decks([deck for *_, deck in planned], 1, session_cache, label="nfet stacks", keep_failed_ops=True)
    return quick, planned, outcomes


def synthetic(run, change):
    """The run's configuration, planned decks and a copy of their outcomes, with change applied to each copy."""
    quick, planned, outcomes = run
    copies = []
    for (section, name, instances, deck), outcome in zip(planned, outcomes):
        copy = pool.Outcome(outcome.deck, outcome.key, dict(outcome.values), failed=dict(outcome.failed))
        change(name, instances, copy)
        copies.append(copy)
    return quick, planned, copies


def label_of(instances, subject, vector):
    return next(instance.label for instance in instances if (instance.stack.subject, instance.vector) == (subject, vector))


def test_nfet_run_passes_its_checks(nfet_run):
    frame, orders = stacks.analyse(*nfet_run)
    assert stacks.failed_ops(orders) == {}
    split = frame[frame.quantity.isin(mechanism.SPLIT)]
    print(split[["subject", "quantity", "value", "resolution"]].to_string())
    assert len(split) == 4 * 4 * 2 and len(orders.attrs["devices"]) == (1 + 2 + 3 + 4) * 2


@pytest.mark.parametrize("subject, vector, unformed", [
    ("nfet_01v8/4", "0000", ["nfet_01v8/4"]),
    ("nfet_01v8/1", "0", ["nfet_01v8/1", "nfet_01v8/2", "nfet_01v8/3", "nfet_01v8/4"]),
])
def test_op_without_convergence_is_a_miss_and_forms_no_ratio(nfet_run, subject, vector, unformed):
    # Take the op of one vector at 1.28 V out of the run, as a retry that never converged leaves it; the first block,
    # at 1.80 V, holds the gate terms
    reason = "gmin stepping failed (log line 9: Warning: Dynamic gmin stepping failed)"

    def change(name, instances, outcome):
        label = label_of(instances, subject, vector)
        for key in [key for key in outcome.values if key.startswith(f"{label}_") and key.endswith("_p1")]:
            del outcome.values[key]
        outcome.failed["p1_" + label] = [reason]

    quick, planned, outcomes = synthetic(nfet_run, change)
    frame, orders = stacks.analyse(quick, planned, outcomes)
    sample = pd.DataFrame(columns=stacks.SAMPLE_COLUMNS)
    missed = stacks.misses(orders, sample)
    key = f"miss:stack-op:{subject}/{vector}:tt_025C_1v28"
    print(f"{key}   {missed.get(key)}")
    assert list(missed) == [key]
    assert missed[key] == f"the op converged in no retry down to gmin=1e-20 itl1=10000: {reason}"
    here = frame[frame.supply_v == 1.28]
    assert here[(here.subject == subject) & (here.vector == vector)].empty
    assert not frame[(frame.supply_v == 1.8) & (frame.subject == subject) & (frame.vector == vector)].empty

    # Check that no ratio of the stacks that need the op is formed, and that the others are
    frame = here
    for depth in (1, 2, 3, 4):
        other = f"nfet_01v8/{depth}"
        ratios = set(frame[(frame.subject == other) & (frame.vector == "0" * depth)].quantity)
        assert ("s_n" in ratios) == (other not in unformed), other
        assert ("i_channel_a" in ratios) == (other != subject), other
    assert ("nfet_01v8/4" in set(orders[orders.supply_v == 1.28].subject)) == (subject != "nfet_01v8/4")
    frame, _ = stacks.analyse(quick, planned, outcomes)
    paths = stacks.current_paths(frame, quick)
    paths = paths[paths.supply_v == 1.28]
    assert subject not in set(paths.subject)
    deep = paths[paths.subject == "nfet_01v8/3"].iloc[0]
    assert (deep.s_n != deep.s_n) == (subject == "nfet_01v8/1")
    text = stacks.report(frame, orders, paths, sample, quick)
    assert f"  {subject} {vector}: {reason}; not formed: " in text
    print(text[text.index("== tt, 1.28 V, 25 C =="):][:1500])


@pytest.mark.parametrize("share, fails", [(1.01, True), (0.99, False), (-1.01, True), (-0.99, False)])
def test_bulk_mismatch_fails_the_analysis_and_names_the_device(nfet_run, share, fails):
    # Move the bulk source of device 2 of the all-off two-stack just past or just short of the limit, either way
    def change(name, instances, outcome):
        label = label_of(instances, "nfet_01v8/2", "00")
        values = {key.removeprefix(f"{label}_").removesuffix("_p0"): value for key, value in outcome.values.items()
                  if key.startswith(f"{label}_") and key.endswith("_p0")}
        terms = mechanism.device_terms(values, "m2", "nfet_01v8/2")
        limit = mechanism.resolution_limit(values["i_drain_a"], CURRENT)
        outcome.values[f"{label}_i_bulk2_a_p0"] = mechanism.bulk_sum(terms) + share * limit

    if not fails:
        stacks.analyse(*synthetic(nfet_run, change))
        print(f"bulk source {share:+} of the limit from its terms: accepted")
        return
    with pytest.raises(pool.StudyError) as raised:
        stacks.analyse(*synthetic(nfet_run, change))
    print(raised.value)
    assert "nfet_01v8/2 vector 00 at tt, 1.8 V, 25 C, device 2: the bulk source reads" in str(raised.value)


@pytest.mark.parametrize("damage, message", [("gate", "gate term s0_m1_igs_gate reads 1e-21 A"),
                                             ("garbled gate", "term s0_m1_igd_gate reads 'nan'"),
                                             ("missing", "printed no m1_isub")])
def test_gate_term_or_missing_term_fails_the_analysis(nfet_run, damage, message):
    def change(name, instances, outcome):
        if damage == "gate":
            outcome.values["s0_m1_igs_gate"] = 1e-21
        elif damage == "garbled gate":
            outcome.values["s0_m1_igd_gate"] = "nan"
        else:
            del outcome.values[f"{label_of(instances, 'nfet_01v8/4', '0000')}_m1_isub_p0"]

    with pytest.raises(pool.StudyError, match=re.escape(message)) as raised:
        stacks.analyse(*synthetic(nfet_run, change))
    print(raised.value)


@pytest.mark.parametrize("current, formed", [(0.99e-16, False), (1.01e-16, True), (-0.99e-16, False), (-1.01e-16, None)])
def test_xs_of_a_supply_current_at_the_floor(nfet_run, current, formed):
    # Set the supply current of vector 01 of the two-stack just under or just over 100 aA in size
    def change(name, instances, outcome):
        outcome.values[f"{label_of(instances, 'nfet_01v8/2', '01')}_i_drain_a_p0"] = current

    if formed is None:
        with pytest.raises(pool.StudyError, match="vector 01 draws -1.01e-16 A, so its Xs is undefined"):
            stacks.analyse(*synthetic(nfet_run, change))
        return
    frame, _ = stacks.analyse(*synthetic(nfet_run, change))
    row = frame[(frame.subject == "nfet_01v8/2") & (frame.vector == "01") & (frame.quantity == "xs")
                & (frame.supply_v == 1.8)].iloc[0]
    print(f"vector 01 at {current:g} A: Xs {row.value:.4g}, {row.resolution}")
    assert (row.resolution == results.BELOW and row.value != row.value) != formed
