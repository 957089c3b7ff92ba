# every shape of inverter_comparator taken out, so that first has no drawn box to judge
clear = ["inverter_comparator"]
cant_run = "inverter_comparator: no drawn shapes in the GDS"
