# The nfet_01v8 stacks alone at tt, 25 C and both supplies
sections = ["tt"]
supplies = ["nominal", "reduced"]
devices = ["nfet_01v8"]
lib_corners = []

[stacks]
temperatures = [25]
