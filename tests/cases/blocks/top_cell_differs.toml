# the ring's own GDS given for the block
gds = "stage_ring"
cant_run = "the top cell is stage_ring, the description is ring_stage"
