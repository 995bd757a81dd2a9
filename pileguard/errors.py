# Errors shared by the configuration and the kit reader


class ConfigError(Exception):
    """A configuration that cannot be run, with the reason, and the key of the configuration that it refuses where
    it refuses one."""

    def __init__(self, message, key=None):
        super().__init__(message)
        self.key = key


class KitError(ConfigError):
    """A file or view of the process kit that is missing or cannot be read."""


class BusyError(Exception):
    """A study or build folder that another run in the same tree holds."""
