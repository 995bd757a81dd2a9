# A configuration saved in Latin-1 rather than UTF-8: the degree sign below is the single byte 0xb0
temperatures = [25]  # 25 °C
