# the substrate ring's GDS checked against the n-well ring's description
ring = "substrate_ring"
description = "cells/primitives/nwell_ring.py"
cant_run = "nwell_ring: no such cell"
