# Two temperatures that a deck writes alike, as 25, at ten significant digits
sections = ["tt"]
temperatures = [25, 25.0000000001]
supplies = ["nominal"]
lib_corners = ["tt_025C_1v80"]
