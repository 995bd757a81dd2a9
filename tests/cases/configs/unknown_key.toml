# A key that no configuration has
temperature = [25]
