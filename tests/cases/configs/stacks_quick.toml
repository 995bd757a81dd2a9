# Stack matrix of one nfet and two pfet flavours at tt, 25 C and the nominal supply
sections = ["tt"]
supplies = ["nominal"]
devices = ["nfet_01v8", "pfet_01v8", "pfet_01v8_hvt"]
lib_corners = []

[stacks]
# The stack matrix at 25 C alone, as before its default took -40, 25 and 100 C
temperatures = [25]
