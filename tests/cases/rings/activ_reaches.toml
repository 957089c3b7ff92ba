# an Activ tongue from the west side 0.3 um into the inner box
ring = "substrate_ring"
fails = ["Activ: ring reaches into the inner box"]
near = [0.0, 6.0, 0.3, 6.3]

[[add]]
layer = "Activ"
box = [-3.0, 6.0, 0.3, 6.3]
