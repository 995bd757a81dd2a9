# A stack depth over the greatest, four devices
[stacks]
depths = [1, 2, 3, 4, 5]
