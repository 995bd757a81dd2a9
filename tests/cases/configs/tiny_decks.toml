# Two instances a deck leave no room for a cell beside the two reference devices
sections = ["tt"]
temperatures = [25]
supplies = ["nominal"]

[deck]
max_instances = 2
