# the ring instance taken out of the GDS
delete = ["guard"]
cant_run = "ring_stage: ring instance guard (stage_ring): no instance of stage_ring in the GDS"
