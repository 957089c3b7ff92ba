# the tie loop drawn 3 um outside the contact row, so the contacts land on no Activ and the tie floats
ring = "substrate_ring"
fails = ["Activ: loop apart from VSS"]
near = [-4.0, -4.0, 16.0, 12.0]

[[cut]]
layer = "Activ"
box = [-2.0, -2.0, 15.0, 11.0]

[[add]]
layer = "Activ"
box = [-4.0, -4.0, 16.0, -3.5]

[[add]]
layer = "Activ"
box = [-4.0, 11.5, 16.0, 12.0]

[[add]]
layer = "Activ"
box = [-4.0, -3.5, -3.5, 11.5]

[[add]]
layer = "Activ"
box = [15.5, -3.5, 16.0, 11.5]
