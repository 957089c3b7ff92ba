# Metal1 from the west side of the loop to the VDD crossing's outer pad; the failure is placed at the VDD label
fails = ["guard: Metal1: ring shorted to VDD"]
near = [20.4, -3.1, 20.5, -3.0]

[[add]]
layer = "Metal1"
box = [0.15, 3.32, 0.6, 3.48]
