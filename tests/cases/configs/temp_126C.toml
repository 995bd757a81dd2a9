# A temperature one degree above the specification's range
temperatures = [25, 126]
