# The cells and a small stack matrix at tt, 25 C and the nominal supply, compared with itself by the diff
sections = ["tt"]
temperatures = [25]
supplies = ["nominal"]
devices = ["nfet_01v8", "pfet_01v8_hvt"]
lib_corners = ["tt_025C_1v80"]

[stacks]
depths = [1, 2]
temperatures = [25]
