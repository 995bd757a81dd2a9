# No corner to write, which pileguard lib must refuse
lib_corners = []
