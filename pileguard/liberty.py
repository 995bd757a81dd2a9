# State-dependent Liberty writer
import math
from pathlib import Path

import numpy as np

from . import kit
from .config import ConfigError, project_root, read_toml

LIMITS = Path("signoff") / "pileguard.limits.toml"
WATTS_PER_UNIT = 1e-9   # leakage_power_unit 1nW
FARADS_PER_UNIT = 1e-12  # capacitive_load_unit 1 pF


def signoff_corners(root=None):
    path = Path(root or project_root()) / LIMITS
    corners = read_toml(path).get("corner", [])
    if not corners:
        raise ConfigError(f"{path} names no corner")
    return {corner["name"]: corner for corner in corners}


def written_corners(config, root=None):
    """The signoff corners that the configuration writes, each checked against its operating points."""
    if config.outside_rule:
        raise ConfigError(f"{config.outside_rule}; a configuration outside the characterisation rule writes no Liberty")
    return named_corners(config, root)


def named_corners(config, root=None):
    """The signoff corners of lib_corners, each checked by name and against the operating points that the
    configuration runs; a configuration outside the characterisation rule is checked too, though it writes none."""
    known = signoff_corners(root)
    chosen = []
    for name in config.lib_corners:
        if name not in known:
            raise ConfigError(f"lib_corners lists {name}, which is not a corner of {LIMITS}", "lib_corners")
        corner = known[name]
        if corner["process"] not in config.sections:
            raise ConfigError(f"lib_corners lists {name}, which needs section {corner['process']}, and the "
                              "configuration does not run it", "lib_corners")
        if not any(math.isclose(corner["vdd"], supply, abs_tol=1e-9) for supply in config.supplies):
            raise ConfigError(f"lib_corners lists {name}, which needs {corner['vdd']} V, and the configuration does not "
                              "run it", "lib_corners")
        if float(corner["temp"]) not in config.temperatures:
            raise ConfigError(f"lib_corners lists {name}, which needs {corner['temp']} C, and the configuration does not "
                              "run it", "lib_corners")
        chosen.append(corner)
    return chosen


def at_corner(frame, corner):
    return frame[(frame.section == corner["process"]) & np.isclose(frame.supply_v, corner["vdd"], atol=1e-9)
                 & np.isclose(frame.temp_c, corner["temp"])]


def number(value):
    return f"{value:.6g}"


def library_text(corner, cells, states, capacitance, source, digest):
    name = f"pileguard_{corner['name']}"
    vdd, temp = number(corner["vdd"]), number(corner["temp"])
    lines = [
        f"/* {name}: written by pileguard lib from its own ngspice runs ({source}, configuration sha256 {digest}).",
        "   Do not edit; run make lib. */",
        f'library ("{name}") {{',
        '  technology ("cmos");',
        '  delay_model : "table_lookup";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1mA";',
        '  pulling_resistance_unit : "1kohm";',
        '  leakage_power_unit : "1nW";',
        '  capacitive_load_unit (1, "pf");',
        "  nom_process : 1;",
        f"  nom_temperature : {temp};",
        f"  nom_voltage : {vdd};",
        f'  operating_conditions ("{corner["name"]}") {{',
        "    process : 1;",
        f"    temperature : {temp};",
        f"    voltage : {vdd};",
        "  }",
        f'  default_operating_conditions : "{corner["name"]}";',
        f'  voltage_map ("VPWR", {vdd});',
        f'  voltage_map ("VPB", {vdd});',
        '  voltage_map ("VGND", 0);',
        '  voltage_map ("VNB", 0);',
        "  input_threshold_pct_rise : 50;",
        "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  default_cell_leakage_power : 0;",
    ]
    here = at_corner(states, corner)
    caps = at_corner(capacitance, corner)
    for cell in cells:
        powers = {}
        for vector in cell.vectors():
            found = here[(here.subject == cell.name) & (here.vector == vector) & (here.quantity == "p_leak_w")]
            if len(found) != 1:
                raise ConfigError(f"{cell.name} state {vector} has {len(found)} leakage values at {corner['name']}")
            powers[vector] = float(found.value.iloc[0])

            # Refuse a reading that Liberty cannot carry, which only a state below resolution can give
            if not powers[vector] > 0:
                raise ConfigError(f"{cell.name} state {vector} reads {powers[vector]:.4g} W at {corner['name']}, below "
                                  "resolution, and a library cannot carry a leakage of zero or less")
        mean = sum(powers.values()) / len(powers)
        lines += [f'  cell ("{cell.full}") {{',
                  f"    area : {number(kit.cell_area(cell.name))};",
                  f"    cell_leakage_power : {number(mean / WATTS_PER_UNIT)};"]
        for pg, kind in (("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")):
            lines.append(f'    pg_pin ("{pg}") {{')
            if kind in ("pwell", "nwell"):
                lines.append('      physical_connection : "device_layer";')
            lines += [f'      pg_type : "{kind}";', f'      voltage_name : "{pg}";', "    }"]
        for vector, watts in powers.items():
            lines += ["    leakage_power () {",
                      f'      when : "{cell.when(vector)}";',
                      f"      value : {number(watts / WATTS_PER_UNIT)};",
                      '      related_pg_pin : "VPWR";',
                      "    }"]
        for pin in cell.inputs:
            found = caps[(caps.subject == f"{cell.name}/{pin}") & (caps.quantity == "c_in_f")]
            if len(found) != 1:
                raise ConfigError(f"{cell.name} pin {pin} has {len(found)} capacitance values at {corner['name']}")
            lines += [f'    pin ("{pin}") {{',
                      '      direction : "input";',
                      f"      capacitance : {number(float(found.value.iloc[0]) / FARADS_PER_UNIT)};",
                      '      related_power_pin : "VPWR";',
                      '      related_ground_pin : "VGND";',
                      "    }"]
        lines += [f'    pin ("{cell.output}") {{',
                  '      direction : "output";',
                  f'      function : "{cell.function}";',
                  '      related_power_pin : "VPWR";',
                  '      related_ground_pin : "VGND";',
                  "    }",
                  "  }"]
    lines.append("}")
    return "\n".join(lines) + "\n"


def write(corner, cells, states, capacitance, source, digest, folder):
    path = Path(folder) / f"pileguard_{corner['name']}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(library_text(corner, cells, states, capacitance, source, digest))
    return path
