# Section b of this model library defines no device, section a defines all six flavours
model_file = "tests/cases/models/empty_section.lib.spice"
sections = ["a", "b"]
temperatures = [25]
supplies = ["nominal"]
lib_corners = ["tt_025C_1v80"]
