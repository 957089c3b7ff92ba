# a text file where the GDS should be
text = "ring_stage: this is no layout\n"
cant_run = "not a readable layout"
