# One operating point of the default cells, tt, 25 C and the nominal supply
sections = ["tt"]
temperatures = [25]
supplies = ["nominal"]
lib_corners = ["tt_025C_1v80"]
