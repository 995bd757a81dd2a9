# A configuration with no cell, which must be refused
cells = []
