# Stacking factors fitted on channel currents
import math

import pandas as pd
import pytest

from pileguard import cells as cellmod
from pileguard import config, elw, results
from pileguard.errors import ConfigError


def data(ratios, gmin=1e-18, depth=2, flavour="nfet_01v8", temp=25.0):
    return pd.DataFrame([{"flavour": flavour, "section": "tt", "supply_v": 1.8, "temp_c": temp, "gmin": gmin,
                          "depth": depth, "source": f"stack {flavour}/{depth}", "vector": "00", "i_single_a": 1e-13,
                          "i_stack_a": ratio * 1e-13, "ratio": ratio} for ratio in ratios], columns=elw.DATA_COLUMNS)


# Off chains of the fit gates

@pytest.mark.parametrize("cell, vector, chain", [
    ("nand4_1", "0000", ("n", ["A", "B", "C", "D"])),
    ("nand4_1", "0110", ("n", ["A", "D"])),
    ("nand4_1", "1100", ("n", ["C", "D"])),
    ("nand2_1", "00", ("n", ["A", "B"])),
    ("nor3_1", "111", ("p", ["C", "B", "A"])),
    ("nor3_1", "101", ("p", ["C", "A"])),
])
def test_off_chain_of_a_state(cell, vector, chain):
    [described] = cellmod.load_cells([cell])
    assert elw.gate_chains(described)[vector] == chain


@pytest.mark.parametrize("cell, vector", [("nand4_1", "1111"), ("nand4_1", "0111"), ("nor3_1", "000"),
                                          ("a21oi_1", "000"), ("o211ai_1", "0000")])
def test_state_without_one_chain_of_two_feeds_no_factor(cell, vector):
    # Parallel off branches, or a single off device, give no S_x2 to S_x4
    [described] = cellmod.load_cells([cell])
    assert vector not in elw.gate_chains(described)


# Fit

def test_fit_recovers_a_known_factor():
    fitted = elw.fit(data([0.08] * 5))
    assert fitted.s_x.iloc[0] == pytest.approx(0.08, rel=1e-9)
    assert fitted.residual.iloc[0] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("ratios", [[0.05, 0.2], [0.2, 0.05]])
def test_fit_of_two_ratios_in_either_order(ratios):
    # The fit in log space lands on their geometric mean, 0.1, whose worst relative error is 1
    fitted = elw.fit(data(ratios))
    assert fitted.s_x.iloc[0] == pytest.approx(0.1, rel=1e-6)
    assert fitted.residual.iloc[0] == pytest.approx(1.0, rel=1e-6)


def test_fit_keeps_keys_apart():
    both = pd.concat([data([0.08, 0.08], depth=2), data([0.02], depth=4), data([0.2], temp=100.0)], ignore_index=True)
    fitted = elw.fit(both).set_index(["temp_c", "depth"])
    assert fitted.s_x[(25.0, 2)] == pytest.approx(0.08)
    assert fitted.s_x[(25.0, 4)] == pytest.approx(0.02)
    assert fitted.s_x[(100.0, 2)] == pytest.approx(0.2)
    assert fitted.paper_bound[(25.0, 4)] == pytest.approx(1 / 45)


@pytest.mark.parametrize("gmin", [1e-12, 1.01e-18])
def test_factor_outside_the_gmin_rule_is_refused(gmin):
    print(f"a datum at gmin={gmin:g}")
    with pytest.raises(ConfigError, match="outside the characterisation rule"):
        elw.fit(data([0.08], gmin=gmin))
    with pytest.raises(ConfigError, match="no factor is fitted"):
        elw.gmin_of(f"gmin={gmin:g} reltol=2e-3")


def test_factor_at_the_gmin_limit_is_fitted():
    assert elw.gmin_of("gmin=1e-18 reltol=2e-3") == 1e-18
    assert len(elw.fit(data([0.08], gmin=1e-18))) == 1


def test_options_without_gmin_are_refused():
    with pytest.raises(ConfigError, match="set no gmin"):
        elw.gmin_of("reltol=2e-3")


@pytest.mark.parametrize("ratios", [[0.0], [-0.1], [math.nan], [math.inf]])
def test_garbled_ratio_is_refused(ratios):
    with pytest.raises(ValueError, match="cannot fit"):
        elw.fit(data(ratios))


def test_fit_data_without_a_column_are_refused():
    with pytest.raises(ValueError, match="lack columns"):
        elw.fit(data([0.08]).drop(columns=["gmin"]))


def test_no_data_is_refused():
    with pytest.raises(ValueError, match="no resolved channel current"):
        elw.fit(data([]))


def test_configuration_at_ngspice_gmin_cannot_run_the_fit(project_copy):
    from pileguard import cli

    (project_copy / "wide.toml").write_text('options = "gmin=1e-12 itl1=1000 reltol=2e-3"\n')
    assert cli.main(["elw", "fit", "--config", "wide.toml"]) == 2


def test_configuration_without_a_fit_gate_is_refused():
    loaded = config.load(overrides={"cells": ["inv_1", "nand2_1", "nand4_1"]})
    with pytest.raises(ConfigError, match="leaves out the fit gate nor3_1"):
        elw.fit_cells(loaded)


# Hand calculation against the stack matrix

def test_s_x2_of_nfet_01v8_by_hand(stack_run):
    # S_x2 at tt, 1.80 V, 25 C is the two-stack's channel current over the single device's, from the long table
    quick, frame, *_ = stack_run
    rows = frame[(frame.quantity == "i_channel_a") & (frame.section == "tt") & (frame.temp_c == 25)
                 & (frame.supply_v == quick.supplies[0])]
    currents = dict(zip(rows.subject, rows.value))
    resolutions = dict(zip(rows.subject, rows.resolution))
    assert resolutions["nfet_01v8/1"] == resolutions["nfet_01v8/2"] == results.RESOLVED
    by_hand = currents["nfet_01v8/2"] / currents["nfet_01v8/1"]
    fitted = elw.fit(pd.DataFrame(elw.stack_data(frame, quick, 1e-18), columns=elw.DATA_COLUMNS))
    here = fitted[(fitted.flavour == "nfet_01v8") & (fitted.depth == 2) & (fitted.temp_c == 25)]
    print(f"nfet_01v8: I_1 {currents['nfet_01v8/1']:.6g} A, I_2 {currents['nfet_01v8/2']:.6g} A, S_x2 from the two currents "
          f"{by_hand:.6g}, fitted {here.s_x.iloc[0]:.6g}")
    assert here.s_x.iloc[0] == pytest.approx(by_hand, rel=1e-9)
    assert 0 < by_hand < 1
