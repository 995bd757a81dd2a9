# A corner that signoff/pileguard.limits.toml does not name
lib_corners = ["bogus_corner"]
