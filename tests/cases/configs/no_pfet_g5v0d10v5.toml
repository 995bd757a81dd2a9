# The tt section of this model library defines no pfet_g5v0d10v5, a flavour of the default stack matrix
model_file = "tests/cases/models/no_pfet_g5v0d10v5.lib.spice"
sections = ["tt"]
temperatures = [25]
supplies = ["nominal"]
lib_corners = ["tt_025C_1v80"]
