# One device fewer than the 98 of the nfet_01v8 stacks one to four deep, so the stack matrix cannot run
sections = ["tt"]
temperatures = [25]
supplies = ["nominal"]
lib_corners = ["tt_025C_1v80"]

[deck]
max_devices = 97
