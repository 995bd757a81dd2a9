# Every deck fails in ngspice: the tt section defines each device as a stub around a model that does not exist
model_file = "tests/cases/models/stub_devices.lib.spice"
sections = ["tt"]
temperatures = [25]
supplies = ["nominal"]
lib_corners = ["tt_025C_1v80"]
