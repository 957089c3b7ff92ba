# an inverter's description given for the ring
ring = "substrate_ring"
description = "cells/primitives/inverter_half.py"
cant_run = "not a ring"
