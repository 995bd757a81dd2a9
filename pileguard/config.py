# Run configuration
import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path


class ConfigError(Exception):
    """A configuration that cannot be run, with the reason."""


KEYS = {"model_file", "sections", "supplies", "temperatures", "options", "cells", "devices", "lib_corners", "deck", "pool"}
DECK_KEYS = {"max_instances"}
POOL_KEYS = {"workers"}


def project_root():
    # Prefer the tree we stand in, so that a patched copy runs its own files
    here = Path.cwd().resolve()
    for folder in (here, *here.parents):
        if (folder / "configs" / "default.toml").is_file() and (folder / "cells").is_dir():
            return folder
    return Path(__file__).resolve().parents[1]


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"configuration file not found: {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from None


def tolerances(root=None):
    return read_toml(Path(root or project_root()) / "configs" / "tolerances.toml")


def expand(text):
    def variable(match):
        name = match[1]
        if name not in os.environ:
            raise ConfigError(f"${name} is not set, and {text} needs it")
        return os.environ[name]
    return re.sub(r"\$\{?([A-Za-z_]\w*)\}?", variable, text)


def model_sections(model_file):
    text = Path(model_file).read_text(errors="replace")
    return re.findall(r"(?im)^\.lib\s+(\S+)\s*$", text)


@dataclass(frozen=True)
class RunConfig:
    name: str
    model_file: Path
    sections: tuple
    supplies: tuple
    temperatures: tuple
    options: str
    cells: tuple
    devices: tuple
    lib_corners: tuple
    max_instances: int
    workers: int

    def points(self):
        """Operating points of one section, in deck order: temperature outer, supply inner."""
        return [(temp, supply) for temp in self.temperatures for supply in self.supplies]


def merged(base, override, source):
    unknown = set(override) - KEYS
    if unknown:
        raise ConfigError(f"{source}: unknown key {sorted(unknown)[0]!r}")
    result = dict(base)
    for key, value in override.items():
        if key in ("deck", "pool"):
            allowed = DECK_KEYS if key == "deck" else POOL_KEYS
            if not isinstance(value, dict) or set(value) - allowed:
                raise ConfigError(f"{source}: [{key}] takes only {sorted(allowed)}")
            result[key] = {**base.get(key, {}), **value}
        else:
            result[key] = value
    return result


def load(paths=(), overrides=None, root=None):
    """The default configuration with each file of paths and then the overrides laid over it."""
    root = Path(root or project_root())
    data = merged({}, read_toml(root / "configs" / "default.toml"), "configs/default.toml")
    name = "default"
    for path in paths:
        data = merged(data, read_toml(path), str(path))
        name = Path(path).stem
    if overrides:
        data = merged(data, overrides, "command line")
    return build(data, name, root)


def number_list(data, key):
    value = data.get(key)
    if not isinstance(value, list) or not value:
        raise ConfigError(f"{key} must be a non-empty list")
    return value


def build(data, name, root):
    from . import kit

    missing = {"model_file", "sections", "supplies", "temperatures", "options", "cells"} - set(data)
    if missing:
        raise ConfigError(f"configuration lacks {sorted(missing)[0]!r}")

    # Model file and its sections
    model_file = Path(expand(data["model_file"]))
    if not model_file.is_absolute():
        model_file = root / model_file
    if not model_file.is_file():
        raise ConfigError(f"model file not found: {model_file}")
    known = model_sections(model_file)
    sections = tuple(str(section) for section in number_list(data, "sections"))
    for section in sections:
        if section not in known:
            raise ConfigError(f"unknown section {section!r} in {model_file}; it has {', '.join(known)}")

    # Temperatures within the specification's range
    limits = tolerances(root)["range"]
    temperatures = []
    for value in number_list(data, "temperatures"):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ConfigError(f"temperature {value!r} is not a number")
        if not limits["temp_min_c"] <= value <= limits["temp_max_c"]:
            raise ConfigError(f"temperature {value:g} C is outside {limits['temp_min_c']:g} to {limits['temp_max_c']:g} C")
        temperatures.append(float(value))

    # Supplies, by name from the kit's headers or in volts
    named = None
    supplies = []
    for value in number_list(data, "supplies"):
        if value in ("nominal", "reduced"):
            named = named or kit.hd_supplies()
            supplies.append(named[value])
        elif isinstance(value, (int, float)) and not isinstance(value, bool) and 0 < value < 6:
            supplies.append(float(value))
        else:
            raise ConfigError(f"supply {value!r} is neither 'nominal', 'reduced' nor a voltage")

    for key, values in (("sections", sections), ("temperatures", temperatures), ("supplies", supplies)):
        if len(set(values)) != len(values):
            raise ConfigError(f"{key} lists a value twice")

    options = str(data["options"])
    gmin = re.search(r"\bgmin\s*=\s*(\S+)", options)
    try:
        gmin_value = float(gmin[1]) if gmin else math.inf
    except ValueError:
        raise ConfigError(f"options {options!r}: gmin is not a number") from None
    if gmin_value > 1e-18:
        raise ConfigError(f"options {options!r} must set gmin to 1e-18 or below")

    deck = data.get("deck", {})
    pool = data.get("pool", {})
    return RunConfig(
        name=name,
        model_file=model_file,
        sections=sections,
        supplies=tuple(supplies),
        temperatures=tuple(temperatures),
        options=options,
        cells=tuple(data["cells"]),
        devices=tuple(data.get("devices", ())),
        lib_corners=tuple(data.get("lib_corners", ())),
        max_instances=int(deck.get("max_instances", 60)),
        workers=int(pool.get("workers", 2)),
    )
