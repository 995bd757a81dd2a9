# Model file that does not exist
model_file = "tests/cases/models/absent.lib.spice"
