# Every deck fails in ngspice: the tt section of this model library defines no device
model_file = "tests/cases/models/no_devices.lib.spice"
sections = ["tt"]
temperatures = [25]
supplies = ["nominal"]
lib_corners = ["tt_025C_1v80"]
