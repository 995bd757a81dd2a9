# The tt section of this model library includes a file that does not exist
model_file = "tests/cases/models/absent_include.lib.spice"
sections = ["tt"]
temperatures = [25]
supplies = ["nominal"]
lib_corners = ["tt_025C_1v80"]
