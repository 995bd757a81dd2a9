# Shared fixtures
import shutil
from pathlib import Path

import numpy as np
import pytest

from pileguard import config, stacks, states
from pileguard.cache import Cache

ROOT = Path(__file__).resolve().parents[1]
QUICK = ROOT / "tests" / "cases" / "configs" / "quick.toml"
STACKS_QUICK = ROOT / "tests" / "cases" / "configs" / "stacks_quick.toml"


def close(expected, rel=1e-9):
    # Set abs=0, because the default absolute tolerance of approx is 1e-12, more than these currents
    return pytest.approx(expected, rel=rel, abs=0)


def at_nominal(frame, subject):
    """Values of one subject at tt, 1.8 V and 25 C, indexed by vector and quantity."""
    rows = frame[(frame.subject == subject) & (frame.section == "tt") & np.isclose(frame.supply_v, 1.8)
                 & (frame.temp_c == 25)]
    assert not rows.empty, f"no rows of {subject} at tt, 1.8 V, 25 C"
    return rows.set_index(["vector", "quantity"])["value"]


def copy_project(root):
    """Copy the configuration, cell descriptions, signoff files and test cases, so that a run writes only under root."""
    for folder in ("configs", "cells", "signoff", "tests/cases"):
        shutil.copytree(ROOT / folder, Path(root) / folder)
    return Path(root)


@pytest.fixture
def project_copy(tmp_path, monkeypatch):
    # Stand in a copy of the project with a cache of its own
    root = copy_project(tmp_path / "project")
    monkeypatch.chdir(root)
    monkeypatch.setenv("PILEGUARD_CACHE", str(tmp_path / "cache"))
    return root


@pytest.fixture(scope="session")
def session_cache(tmp_path_factory):
    return Cache(tmp_path_factory.mktemp("cache"))


@pytest.fixture(scope="session")
def quick_run(session_cache):
    # Run nand2_1 and inv_1 at tt, 25 C and the nominal supply once per session
    quick = config.load([QUICK])
    cells, frame, outcomes = states.run(quick, cache=session_cache)
    return quick, cells, frame, outcomes


@pytest.fixture(scope="session")
def stack_run(session_cache):
    # Run the nfet_01v8, pfet_01v8 and pfet_01v8_hvt stacks at tt, 25 C and the nominal supply once per session
    quick = config.load([STACKS_QUICK])
    frame, orders, sample, outcomes = stacks.run(quick, cache=session_cache)
    return quick, frame, orders, sample, outcomes


def corner_environment(folder, names, section="tt", supply="1.8", temp="25", netlist_text=None):
    """A header, netlist and folder as signoff sets them for a command bench, in folder, with the configuration's
    options and the section as the process of the corner."""
    from pileguard import cells, kit, modelfile

    folder.mkdir(parents=True, exist_ok=True)
    loaded = config.load()
    header = folder / "header.spice"
    header.write_text(f"* test corner\n{modelfile.section_text(loaded.model_file, section)}\n.option {loaded.options}\n"
                      f".temp {temp}\n.param vdd={supply}\n")
    views = folder / "cells"
    cells.write_views(cells.load_cells(names), views, views)
    netlist = folder / "cells.spice"
    if netlist_text is None:
        netlist_text = "".join(f'.include "{views}/{kit.full_name(name)}.sp"\n' for name in names)
    netlist.write_text(netlist_text)
    run = folder / "run"
    run.mkdir(exist_ok=True)
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(run),
            "SIGNOFF_CORNER": f"{section}_test", "SIGNOFF_PROCESS": section, "SIGNOFF_VDD": supply,
            "SIGNOFF_TEMP": temp}


MODEL_LIBRARY = """* made-up model library
.lib tt
.include "tt.param"
.include "devices.spice"
.endl tt

.lib ff
.include "ff.param"
.endl ff
"""


@pytest.fixture
def model(tmp_path):
    # Write a made-up model library of two sections, each including a file of its own
    path = tmp_path / "models" / "made_up.lib.spice"
    path.parent.mkdir()
    path.write_text(MODEL_LIBRARY)
    (path.parent / "tt.param").write_text(".param toxe_slope = 1.0\n")
    (path.parent / "ff.param").write_text(".param toxe_slope = 0.95\n")
    (path.parent / "devices.spice").write_text(".subckt Made_Up_Nfet d g s b\nrleak d s 1e15\n.ends\n")
    return path
