# A flavour that no kit defines
devices = ["nfet_01v8", "nokit_nfet"]
