# nand2_1 at the tt section alone, 25 C and the nominal supply
sections = ["tt"]
temperatures = [25]
supplies = ["nominal"]
cells = ["nand2_1"]
lib_corners = []
