# Whole-configuration check before any deck runs
from contextlib import contextmanager

from . import cells as cellmod
from . import liberty, pincap, stacks, states, table
from .errors import ConfigError


@contextmanager
def sourced(config):
    """Put the file that set the refused key in front of a refusal that names its key."""
    try:
        yield
    except ConfigError as error:
        if error.key is None:
            raise
        source = config.origins.get(error.key, f"the built-in value of {error.key}")
        raise ConfigError(f"{source}: {error}", error.key) from None


def check(config):
    """Plan the stack matrix, the cells study and the table's starting grid without running them, and check the lib
    corners by name and operating point, so that every command refuses what any study would refuse of the same
    configuration.

    The characterisation rule is left to the loader and to liberty.written_corners, because the diff takes
    configurations outside it.
    """
    with sourced(config):
        stacks.plan(config)
        cell_list = cellmod.load_cells(config.cells)
        states.plan(config, cell_list)
        pincap.instances(cell_list)
        table.check_lines(config)
        liberty.named_corners(config)
