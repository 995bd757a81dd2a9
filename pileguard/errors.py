# Errors shared by the configuration and the kit reader


class ConfigError(Exception):
    """A configuration that cannot be run, with the reason."""


class KitError(ConfigError):
    """A file or view of the process kit that is missing or cannot be read."""
