# Run configuration
import dataclasses
import math
import os
import re
import tomllib
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

from . import decks, kit, ngspice
from .devices import DEPTHS, FLAVOURS
from .errors import ConfigError, KitError

KEYS = {"model_file", "sections", "supplies", "temperatures", "options", "ngbehavior", "cells", "devices",
        "lib_corners", "deck", "pool", "stacks", "table", "playback"}
TABLES = {"deck": {"max_instances", "max_devices"}, "pool": {"workers"}, "stacks": {"depths", "temperatures"},
          "table": {"max_rounds", "max_lines", "points_per_deck"}, "playback": {"draws", "seed"}}
# A deck is kept under this many devices: each costs about 0.67 MB in ngspice, and two decks run at once
DEVICE_LIMIT = 2500
# Points that playback may draw over a grid, beside its points one third through every interval
MAX_DRAWS = 1000

# ngspice takes any .options name without a word, so a misspelt one would be dropped unseen.
# Only these numeric options are passed on; names are matched in any case, as ngspice does.
OPTION_NAMES = {"abstol", "chgtol", "gmin", "gminsteps", "itl1", "itl2", "itl4", "itl5", "pivrel", "pivtol",
                "reltol", "srcsteps", "trtol", "vntol"}
WHOLE_OPTIONS = {"gminsteps", "itl1", "itl2", "itl4", "itl5", "srcsteps"}
GMIN_LIMIT = 1e-18
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[fpnumkg])?", re.IGNORECASE)
PLAIN_NAME = re.compile(r"[A-Za-z0-9_]+")


def project_root():
    # Prefer the tree we stand in, so that a patched copy runs its own files
    here = Path.cwd().resolve()
    for folder in (here, *here.parents):
        if (folder / "configs" / "default.toml").is_file() and (folder / "cells").is_dir():
            return folder
    return Path(__file__).resolve().parents[1]


def read_toml(path):
    path = Path(path)
    if path.is_dir():
        raise ConfigError(f"{path} is a directory, not a configuration file")
    if not path.exists():
        raise ConfigError(f"configuration file not found: {path}")
    if not path.is_file():
        raise ConfigError(f"{path} is not a regular file")
    try:
        text = path.read_bytes().decode()
    except UnicodeDecodeError as error:
        raise ConfigError(f"{path}: not UTF-8 text, byte {error.object[error.start]:#04x} at offset {error.start}") from None
    except OSError as error:
        raise ConfigError(f"{path}: cannot be read ({error.strerror})") from None
    try:
        return tomllib.loads(text)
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
    lib_corners: tuple
    max_instances: int
    workers: int
    devices: tuple
    depths: tuple
    stack_temperatures: tuple
    max_devices: int
    ngbehavior: str
    # Why the configuration breaks the characterisation rule, empty when it keeps it
    outside_rule: str
    # Refinement caps of the leakage table and the operating points of one table deck
    table_rounds: int = 8
    table_lines: int = 64
    table_points_per_deck: int = 60
    # Points of playback drawn at random, and their seed
    playback_draws: int = 16
    playback_seed: int = 1
    # The files laid over configs/default.toml and the overrides after them, which load takes to build this again,
    # and the file that gave each key
    files: tuple = field(default=(), compare=False)
    overrides: dict = field(default=None, compare=False)
    origins: dict = field(default_factory=dict, compare=False, repr=False)

    def spiceinit(self):
        """The .spiceinit text of every deck of this configuration."""
        return ngspice.spiceinit(self.ngbehavior)

    def points(self):
        """Operating points of one section, in deck order: temperature outer, supply inner."""
        return [(temp, supply) for temp in self.temperatures for supply in self.supplies]

    def stack_points(self):
        """Operating points of the stack matrix in one section, in deck order."""
        return [(temp, supply) for temp in self.stack_temperatures for supply in self.supplies]


def merged(base, override, source, origins=None):
    """base with the keys of override laid over it; origins, where given, records the source of each key."""
    unknown = set(override) - KEYS
    if unknown:
        raise ConfigError(f"{source}: unknown key {sorted(unknown)[0]!r}")
    origins = {} if origins is None else origins
    result = dict(base)
    for key, value in override.items():
        if key in TABLES:
            allowed = TABLES[key]
            if not isinstance(value, dict) or set(value) - allowed:
                raise ConfigError(f"{source}: [{key}] takes only {sorted(allowed)}")
            result[key] = {**base.get(key, {}), **value}
            origins.update({f"{key}.{name}": source for name in value})
        else:
            result[key] = value
            origins[key] = source
    return result


@contextmanager
def naming_source(origins, key):
    """Put the file that gave key in front of a refusal of its value."""
    try:
        yield
    except KitError:
        raise
    except ConfigError as error:
        source = origins.get(key)
        raise ConfigError(f"{source}: {error}" if source else str(error)) from None


def load(paths=(), overrides=None, root=None, characterisation=True):
    """The default configuration with each file of paths and then the overrides laid over it.

    A configuration for characterisation must keep gmin at 1e-18 or below. The diff loads its configurations with
    characterisation=False, which takes a larger gmin and names the broken rule in outside_rule.
    """
    root = Path(root or project_root())
    origins = {}
    data = merged({}, read_toml(root / "configs" / "default.toml"), "configs/default.toml", origins)
    name = "default"
    for path in paths:
        data = merged(data, read_toml(path), str(path), origins)
        name = Path(path).stem
    if overrides:
        data = merged(data, overrides, "command line", origins)
    config = build(data, name, root, characterisation, origins)
    return dataclasses.replace(config, files=tuple(str(Path(path).resolve()) for path in paths),
                               overrides=overrides or None, origins=origins)


def option_pairs(text):
    """The ngspice options as {lower-case name: (written word, value as given)}, refused unless they form one line
    of name=value pairs."""
    if not isinstance(text, str):
        raise ConfigError(f"options must be a string of name=value pairs, not {text!r}")
    # Refuse anything that could end the .options line or start a comment in it
    bad = sorted({character for character in text if not (character.isalnum() or character in " =.+-_")})
    if bad:
        raise ConfigError(f"options {text!r} holds {bad[0]!r}; it must be one line of name=value pairs")
    pairs = {}
    for word in text.split():
        name, equals, value = word.partition("=")
        if not equals or not name or not value:
            raise ConfigError(f"options {text!r}: {word!r} is not a name=value pair")
        key = name.lower()
        if key not in OPTION_NAMES:
            raise ConfigError(f"options {text!r}: {name!r} is not one of the ngspice options the bench passes on "
                              f"({', '.join(sorted(OPTION_NAMES))})")
        if key in pairs:
            raise ConfigError(f"options {text!r} sets {key} twice; ngspice would keep the first")
        if not NUMBER.fullmatch(value):
            raise ConfigError(f"options {text!r}: {name} = {value!r} is not a number")
        number = kit.spice_number(value)
        if not number > 0:
            raise ConfigError(f"options {text!r}: {name} must be above 0")
        if key in WHOLE_OPTIONS and number != int(number):
            raise ConfigError(f"options {text!r}: {name} must be a whole number")
        pairs[key] = (option_word(key, number), number)
    if not pairs:
        raise ConfigError("options is empty; it must set gmin at least")
    return pairs


def option_word(key, number):
    """One option as the deck writes it: a whole-number option as an integer, any other in the form 2.5e-6, to ten
    significant digits."""
    if key in WHOLE_OPTIONS:
        return f"{key}={int(number)}"
    mantissa, exponent = f"{number:.9e}".split("e")
    return f"{key}={mantissa.rstrip('0').rstrip('.')}e{int(exponent)}"


def checked_options(text):
    """The options line in its one written form and, where it breaks the characterisation rule on gmin, why.

    Names are in lower case and in alphabetical order, so that one setting always makes the same decks.
    """
    pairs = option_pairs(text)
    options = " ".join(word for _, (word, _) in sorted(pairs.items()))
    if "gmin" not in pairs:
        return options, f"options {text!r} must set gmin to {GMIN_LIMIT:g} or below; ngspice's own 1e-12 swamps the leakage"
    if pairs["gmin"][1] > GMIN_LIMIT:
        return options, f"options {text!r} must set gmin to {GMIN_LIMIT:g} or below"
    return options, ""


def compatibility_mode(data):
    value = data.get("ngbehavior", "hsa")
    if value not in ngspice.NGBEHAVIORS:
        raise ConfigError(f"ngbehavior {value!r}: the bench runs 'hsa', the kit's recommended compatibility mode, "
                          "or 'none', ngspice's own mode")
    return value


def value_list(data, key):
    value = data.get(key)
    if not isinstance(value, list) or not value:
        raise ConfigError(f"{key} must be a non-empty list")
    return value


def name_list(data, key, empty=False):
    """A list of plain names, each once."""
    value = data.get(key, [])
    if not isinstance(value, list) or (not value and not empty):
        raise ConfigError(f"{key} must be a {'' if empty else 'non-empty '}list of names")
    for name in value:
        if not isinstance(name, str) or not PLAIN_NAME.fullmatch(name):
            raise ConfigError(f"{key} holds {name!r}, which is not a plain name")
    twice = sorted({name for name in value if value.count(name) > 1})
    if twice:
        raise ConfigError(f"{key} lists {twice[0]} twice")
    return tuple(value)


def whole_number(table, section, key, default, least=1):
    value = table.get(key, default)
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise ConfigError(f"{section}.{key} must be a whole number of at least {least}, not {value!r}")
    return value


def as_written(key, given, values):
    """Each value as a deck writes it, refusing two of one list that a deck writes alike."""
    written = {}
    for original, value in zip(given, values):
        text = decks.number(value)
        if text in written:
            raise ConfigError(f"{key} lists a value twice: a deck writes {written[text]!r} and {original!r} alike, "
                              f"as {text}")
        written[text] = original
    return tuple(float(text) for text in written)


def temperature_list(values, key, limits):
    """Temperatures in C within the specification's range, each once as a deck writes it."""
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ConfigError(f"{key}: temperature {value!r} is not a number")
        if not limits["temp_min_c"] <= value <= limits["temp_max_c"]:
            raise ConfigError(f"{key}: temperature {value!r} C is outside {limits['temp_min_c']:g} to "
                              f"{limits['temp_max_c']:g} C")
    return as_written(key, values, values)


def supply_list(values, named):
    """Supplies by name from the kit's headers or in volts, up to the highest that the kit's hd libraries name."""
    supplies = []
    for value in values:
        if value in ("nominal", "reduced"):
            supplies.append(named[value])
        elif isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value):
            if not 0 < value <= named["highest"]:
                raise ConfigError(f"supply {value!r} V is outside 0 to {named['highest']:g} V, the highest nom_voltage "
                                  "of the kit's hd libraries")
            supplies.append(float(value))
        else:
            raise ConfigError(f"supply {value!r} is neither 'nominal', 'reduced' nor a voltage")
    return as_written("supplies", values, supplies)


def device_flavours(data):
    """The flavours of the stack matrix, each one of devices.FLAVOURS."""
    names = name_list(data, "devices")
    for name in names:
        if name not in FLAVOURS:
            raise ConfigError(f"unknown device flavour {name!r}; the stack matrix builds {', '.join(FLAVOURS)}")
    return names


def stack_depths(table):
    value = table.get("depths", list(DEPTHS))
    if not isinstance(value, list) or not value:
        raise ConfigError("stacks.depths must be a non-empty list of whole numbers")
    for depth in value:
        if isinstance(depth, bool) or not isinstance(depth, int) or depth not in DEPTHS:
            raise ConfigError(f"stacks.depths holds {depth!r}; a stack is {DEPTHS[0]} to {DEPTHS[-1]} devices deep")
    if len(set(value)) != len(value):
        raise ConfigError("stacks.depths lists a depth twice")
    if 1 not in value:
        raise ConfigError("stacks.depths must hold 1, because S_n and Xs divide by the single device's current")
    return tuple(sorted(value))


def model_path(data, root):
    text = data["model_file"]
    if not isinstance(text, str):
        raise ConfigError(f"model_file must be a path, not {text!r}")
    model_file = Path(expand(text))
    if not model_file.is_absolute():
        model_file = root / model_file
    # ngspice cuts a .lib path at white space, even inside quotes, and a quote would end the path early
    if re.search(r"[\s\"']", str(model_file)) or not str(model_file).isprintable():
        raise ConfigError(f"model file {str(model_file)!r}: ngspice cannot read a path that holds a space, "
                          "a quote or a control character; link the file from a path without one")
    if not model_file.is_file():
        raise ConfigError(f"model file not found: {model_file}")
    return model_file


def described_cells(names, root):
    path = root / "cells" / f"{kit.LIBRARY}.toml"
    described = read_toml(path)
    for name in names:
        if name not in described:
            raise ConfigError(f"cell {name!r} is not described in {path}")


def build(data, name, root, characterisation=True, origins=None):
    origins = origins or {}
    missing = {"model_file", "sections", "supplies", "temperatures", "options", "cells", "devices"} - set(data)
    if missing:
        raise ConfigError(f"configuration lacks {sorted(missing)[0]!r}")

    # Model file and its sections
    with naming_source(origins, "model_file"):
        model_file = model_path(data, root)
    known = model_sections(model_file)
    with naming_source(origins, "sections"):
        sections = name_list(data, "sections")
        for section in sections:
            if section not in known:
                raise ConfigError(f"unknown section {section!r} in {model_file}; it has {', '.join(known)}")

    # Temperatures within the specification's range
    limits = tolerances(root)["range"]
    with naming_source(origins, "temperatures"):
        temperatures = temperature_list(value_list(data, "temperatures"), "temperatures", limits)

    # Supplies, by name from the kit's headers or in volts
    with naming_source(origins, "supplies"):
        supplies = supply_list(value_list(data, "supplies"), kit.hd_supplies())

    # Cells and the corners to write
    with naming_source(origins, "cells"):
        cells = name_list(data, "cells")
        described_cells(cells, root)
    with naming_source(origins, "lib_corners"):
        lib_corners = name_list(data, "lib_corners", empty=True)

    # Stack matrix
    with naming_source(origins, "devices"):
        devices = device_flavours(data)
    stacks = data.get("stacks", {})
    with naming_source(origins, "stacks.depths"):
        depths = stack_depths(stacks)
    with naming_source(origins, "stacks.temperatures"):
        stack_temperatures = temperature_list(value_list({"stacks.temperatures": stacks.get("temperatures", [25])},
                                                         "stacks.temperatures"), "stacks.temperatures", limits)

    # Deck and pool sizes
    deck = data.get("deck", {})
    pool = data.get("pool", {})
    with naming_source(origins, "deck.max_devices"):
        max_devices = whole_number(deck, "deck", "max_devices", 588)
        if max_devices >= DEVICE_LIMIT:
            raise ConfigError(f"deck.max_devices = {max_devices}: a deck must stay under {DEVICE_LIMIT} devices, "
                              "because each costs about 0.67 MB in ngspice and two decks run at once")
    with naming_source(origins, "deck.max_instances"):
        max_instances = whole_number(deck, "deck", "max_instances", 60)
    with naming_source(origins, "pool.workers"):
        workers = whole_number(pool, "pool", "workers", 2)

    # Leakage table and playback
    table = data.get("table", {})
    playback = data.get("playback", {})
    with naming_source(origins, "table.max_rounds"):
        table_rounds = whole_number(table, "table", "max_rounds", 8)
    with naming_source(origins, "table.max_lines"):
        # Two lines in each axis at least, since a table interpolates between lines
        table_lines = whole_number(table, "table", "max_lines", 64, least=4)
    with naming_source(origins, "table.points_per_deck"):
        table_points_per_deck = whole_number(table, "table", "points_per_deck", 60)
    with naming_source(origins, "playback.draws"):
        playback_draws = whole_number(playback, "playback", "draws", 16, least=0)
        if playback_draws > MAX_DRAWS:
            raise ConfigError(f"playback.draws = {playback_draws} is more than {MAX_DRAWS}, the most points that "
                              "playback draws")
    with naming_source(origins, "playback.seed"):
        playback_seed = whole_number(playback, "playback", "seed", 1, least=0)

    # ngspice settings
    with naming_source(origins, "options"):
        options, broken = checked_options(data["options"])
        if broken and characterisation:
            raise ConfigError(broken)
    with naming_source(origins, "ngbehavior"):
        ngbehavior = compatibility_mode(data)
    return RunConfig(
        name=name,
        model_file=model_file,
        sections=sections,
        supplies=supplies,
        temperatures=temperatures,
        options=options,
        cells=cells,
        lib_corners=lib_corners,
        max_instances=max_instances,
        workers=workers,
        devices=devices,
        depths=depths,
        stack_temperatures=stack_temperatures,
        max_devices=max_devices,
        ngbehavior=ngbehavior,
        outside_rule=broken,
        table_rounds=table_rounds,
        table_lines=table_lines,
        table_points_per_deck=table_points_per_deck,
        playback_draws=playback_draws,
        playback_seed=playback_seed,
    )
