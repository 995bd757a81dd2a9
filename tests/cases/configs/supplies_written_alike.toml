# The nominal supply of 1.8 V and a voltage that a deck writes alike, as 1.8, at ten significant digits
sections = ["tt"]
temperatures = [25]
supplies = ["nominal", 1.80000000001]
lib_corners = ["tt_025C_1v80"]
