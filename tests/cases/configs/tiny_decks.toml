# Three instances a deck leave room for one state beside the two reference devices, too few for inv_1
sections = ["tt"]
temperatures = [25]
supplies = ["nominal"]

[deck]
max_instances = 3
