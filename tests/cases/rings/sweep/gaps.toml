# places of a one-grid cut across the loop, taken one at a time on Activ and on Metal1 of both rings
rings = ["substrate_ring", "nwell_ring"]
layers = ["Activ", "Metal1"]
width = 0.005

# A cut across the north or south side is placed by its x, one across the east or west side by its y (um).
# The places -0.5, 12.5 and 8.5 lie beyond the inner box next to a corner, and west 3.9 to 4.1 runs through the crossing's pads.
north = [-0.5, 0.0, 3.0, 6.0, 11.995, 12.5]
south = [-0.5, 6.0, 12.5]
east = [-0.5, 0.0, 4.0, 8.5]
west = [-0.5, 2.0, 3.9, 4.0, 4.1, 8.5]
