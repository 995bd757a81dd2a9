# A temperature just above the specification's range that reads as 125 when printed to six digits
temperatures = [25, 125.0000001]
