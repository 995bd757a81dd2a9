# A stack depth under the least, one device
[stacks]
depths = [0, 1, 2]
