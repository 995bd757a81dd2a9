# Current resolution of a cell state
import dataclasses

import pytest

from pileguard import cells, config, ngspice, states

# ngspice writes the VPB current of these states in whole steps of 2^-57 A
STEP = 2.0 ** -57
MODEL = "sky130_fd_pr__pfet_01v8_hvt"
WELL_TERMS = ("ibd", "ibs", "igidl", "igisl", "igb", "isub")


def test_two_copies_of_one_state_differ_in_vpb_alone(tmp_path):
    # Two copies of nand4_1 at 0111 with the reference devices, tt, 1.80 V, -40 C, default options
    default = config.load()
    chosen = dataclasses.replace(default, sections=("tt",), temperatures=(-40.0,), supplies=(default.supplies[0],))
    nand4 = cells.load_cells(["nand4_1"])[0]
    instances = [states.cell_instance(f"i{k}", nand4, "0111") for k in range(2)]

    # Read each pfet's own well currents as well, from BSIM4's junction, GIDL, gate and substrate terms
    pfets = [device.name.lower() for device in nand4.devices if device.polarity == "p"]
    for instance in instances:
        for pfet in pfets:
            for term in WELL_TERMS:
                instance.probes[f"{pfet}_{term}"] = f"@m.x{instance.label}.{pfet}.m{MODEL}[{term}]"
    instances += [states.device_instance(f"r{k}", *size) for k, size in enumerate(states.reference_sizes([nand4]))]
    deck = states.leakage_deck(chosen, "tt", [nand4], 0, instances)
    values = ngspice.run(deck.text, deck.expected, tmp_path / "run", deck.init, deck.blocks)

    def current(label, quantity):
        return values[f"{label}_{quantity}_p0"]

    for quantity in ("i_vpwr_a", "i_vpb_a", "i_vgnd_a", "i_vnb_a"):
        print(f"{quantity}: {current('i0', quantity) * 1e15:.5f} fA and {current('i1', quantity) * 1e15:.5f} fA")
    leaks = [current(label, "i_vpwr_a") + current(label, "i_vpb_a") for label in ("i0", "i1")]
    print(f"leakage: {leaks[0] * 1e15:.4f} fA and {leaks[1] * 1e15:.4f} fA, "
          f"{abs(leaks[0] - leaks[1]) / min(leaks):.2%} apart")

    # The supply and ground terminals agree to 0.1%, and the well currents are whole steps
    for quantity in ("i_vpwr_a", "i_vgnd_a", "i_vnb_a"):
        assert current("i0", quantity) == pytest.approx(current("i1", quantity), rel=1e-3, abs=0)
    for label in ("i0", "i1"):
        steps = current(label, "i_vpb_a") / STEP
        devices = sum(current(label, f"{pfet}_{term}") for pfet in pfets for term in WELL_TERMS)
        print(f"{label} VPB: {steps:g} steps of 2^-57 A; the pfets' own well terms sum to {devices:.3g} A")
        # ngspice prints ten digits, so a whole step reads within a few parts in 1e9
        assert steps == pytest.approx(round(steps), abs=1e-6)

        # The devices' own well current is far below one step, so the VPB reading is the solver's rounding
        assert abs(devices) < STEP / 1000
