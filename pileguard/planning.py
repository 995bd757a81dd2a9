# Whole-configuration check before any deck runs
from . import cells as cellmod
from . import liberty, pincap, stacks, states


def check(config):
    """Plan the stack matrix and the cells study without running them, and check the lib corners by name and
    operating point, so that every command refuses what any study would refuse of the same configuration.

    The characterisation rule is left to the loader and to liberty.written_corners, because the diff takes
    configurations outside it.
    """
    stacks.plan(config)
    cell_list = cellmod.load_cells(config.cells)
    states.plan(config, cell_list)
    pincap.instances(cell_list)
    liberty.named_corners(config)
