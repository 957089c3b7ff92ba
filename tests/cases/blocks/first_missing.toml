# first taken out of the GDS: the inverter left, at second's place, is matched to second
delete = ["first"]
cant_run = "instance first (inverter_comparator): the GDS holds 1 instance of inverter_comparator, the description 2"
