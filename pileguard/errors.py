# Errors shared by the configuration and the kit reader


class ConfigError(Exception):
    """A configuration that cannot be run, with the reason."""


class KitError(ConfigError):
    """A file or view of the process kit that is missing or cannot be read."""


class BusyError(Exception):
    """A study or build folder that another run in the same tree holds."""
