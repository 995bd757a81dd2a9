# A configuration that is not TOML: the list is never closed
temperatures = [25, 100
