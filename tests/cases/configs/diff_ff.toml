# nand2_1 at the ff section alone, 25 C and the nominal supply
sections = ["ff"]
temperatures = [25]
supplies = ["nominal"]
cells = ["nand2_1"]
lib_corners = []
