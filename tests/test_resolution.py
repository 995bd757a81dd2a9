# Current resolution of a cell state
import dataclasses

import pytest

from pileguard import bench, cells, config, decks, states

# ngspice writes the VPB current of these states in whole steps of 2^-57 A
STEP = 2.0 ** -57
MODEL = "sky130_fd_pr__pfet_01v8_hvt"
WELL_TERMS = ("ibd", "ibs", "igidl", "igisl", "igb", "isub")
TERMINALS = ("i_vpwr_a", "i_vpb_a", "i_vgnd_a", "i_vnb_a")


def test_one_state_in_two_decks_differs_in_vpb_alone(tmp_path):
    # nand4_1 at 0111, tt, 1.80 V, -40 C, default options, in a deck of its own and in the deck of every default cell
    default = config.load()
    chosen = dataclasses.replace(default, sections=("tt",), temperatures=(-40.0,), supplies=(default.supplies[0],))
    every = cells.load_cells(list(default.cells))
    nand4 = next(cell for cell in every if cell.name == "nand4_1")
    pfets = [device.name.lower() for device in nand4.devices if device.polarity == "p"]
    readings = {}
    for name, group in (("alone", [nand4]), ("six cells", every)):
        instances = states.chunk_instances(group, states.reference_sizes(group))
        state = next(item for item in instances if item.kind == "cell" and item.subject == "nand4_1" and item.vector == "0111")

        # Read each pfet's own well currents as well, from BSIM4's junction, GIDL, gate and substrate terms
        for pfet in pfets:
            for term in WELL_TERMS:
                state.slot.probes[f"{pfet}_{term}"] = f"@m.x{state.slot.label}.{pfet}.m{MODEL}[{term}]"
        deck = states.leakage_deck(chosen, "tt", group, 0, instances)

        # An op that fails in the shared deck is solved again alone, as the pool does, but the state compared
        # must have solved in the deck itself, or both readings would come from a deck of one cell
        options = (decks.deck_option(deck.text, "gmin"), decks.deck_option(deck.text, "itl1"))
        values, retried = bench.solved(deck, tmp_path / name.replace(" ", "_"), options, print)
        print(f"{name}: {len(retried)} ops solved again alone: {sorted(retried)}")
        assert f"p0_{state.label}" not in retried
        readings[name] = {quantity: values[f"{state.label}_{quantity}_p0"] for quantity in TERMINALS}
        readings[name]["devices"] = sum(values[f"{state.label}_{pfet}_{term}_p0"] for pfet in pfets for term in WELL_TERMS)
        print(f"{name}: " + ", ".join(f"{quantity} {readings[name][quantity] * 1e18:.4f} aA" for quantity in TERMINALS)
              + f"; the pfets' own well terms sum to {readings[name]['devices']:.3g} A")

    # The ground terminals agree to 0.1% and VPWR to 1%, and the well currents are whole steps
    alone, six = readings["alone"], readings["six cells"]
    for quantity in ("i_vgnd_a", "i_vnb_a"):
        assert alone[quantity] == pytest.approx(six[quantity], rel=1e-3, abs=0)
    assert alone["i_vpwr_a"] == pytest.approx(six["i_vpwr_a"], rel=1e-2, abs=0)
    for name, reading in readings.items():
        steps = reading["i_vpb_a"] / STEP
        print(f"{name} VPB: {steps:g} steps of 2^-57 A")
        # ngspice prints ten digits, so a whole step reads within a few parts in 1e9
        assert steps == pytest.approx(round(steps), abs=1e-6)

        # The devices' own well current is far below one step, so the VPB reading is the solver's rounding
        assert abs(reading["devices"]) < STEP / 1000


# Supply reading against rail reading

FLOOR = 1e-16


@pytest.mark.parametrize("supply, rail, verdict", [
    # 1% of the larger reading, in both orders
    (1.0e-13, 1.0099e-13, "resolved"), (1.0099e-13, 1.0e-13, "resolved"),
    (1.0e-13, 1.0102e-13, "below"), (1.0102e-13, 1.0e-13, "below"),
    # 100 aA between the readings, in both orders
    (2.0e-15, 2.0999e-15, "resolved"), (2.0999e-15, 2.0e-15, "resolved"),
    (2.0e-15, 2.1001e-15, "below"), (2.1001e-15, 2.0e-15, "below"),
    # 100 aA of the supply reading itself
    (1.0001e-16, 1.0e-16, "resolved"), (0.9999e-16, 1.0e-16, "below"), (1.0e-16, 0.9999e-16, "resolved"),
])
def test_readings_at_each_limit(supply, rail, verdict):
    found, reason = states.reading_resolution(supply, rail, FLOOR)
    print(f"supply {supply:.5g} A, rail {rail:.5g} A: {found} {reason}")
    assert found == verdict


@pytest.mark.parametrize("supply, rail", [(-5e-17, 2e-17), (5e-17, 5e-17)])
def test_reading_under_the_floor_is_below(supply, rail):
    found, reason = states.reading_resolution(supply, rail, FLOOR)
    assert found == "below" and "under" in reason


@pytest.mark.parametrize("supply, rail, floor", [(float("nan"), 1e-14, FLOOR), (1e-14, float("inf"), FLOOR),
                                                 (1e-14, 1e-14, 0.0), ("1e-14", 1e-14, FLOOR), (True, 1e-14, FLOOR)])
def test_reading_refuses_garbled_input(supply, rail, floor):
    with pytest.raises(ValueError):
        states.reading_resolution(supply, rail, floor)
