# The tt section of this model library defines no pfet_01v8_hvt, which the default cells use, and its ff section
# defines every flavour; the stack matrix builds only nfet_01v8, which both sections define
model_file = "tests/cases/models/no_pfet_01v8_hvt.lib.spice"
sections = ["ff", "tt"]
temperatures = [25]
supplies = ["nominal"]
devices = ["nfet_01v8"]
lib_corners = ["tt_025C_1v80"]
