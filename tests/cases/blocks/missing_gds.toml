# no GDS where the block should be
gds = "absent"
cant_run = "no such GDS"
