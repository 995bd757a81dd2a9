# inv_1 alone at tt, 25 C and the nominal supply, for a table study on a fake pool
sections = ["tt"]
temperatures = [25]
supplies = ["nominal"]
cells = ["inv_1"]
lib_corners = ["tt_025C_1v80"]
