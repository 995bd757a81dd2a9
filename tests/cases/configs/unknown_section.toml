# Section that the model file lacks
sections = ["zz"]
