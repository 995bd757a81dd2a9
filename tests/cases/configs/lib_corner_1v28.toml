# A signoff corner at 1.28 V, laid over a configuration that runs the nominal supply alone
lib_corners = ["tt_025C_1v28"]
