# Off pfet_01v8_hvt against drain bias at tt and 1.80 V, 25 and 100 C
sections = ["tt"]
supplies = [1.8]
temperatures = [25, 100]
options = "gmin=1e-18 reltol=1e-4"
ngbehavior = "hsa"
