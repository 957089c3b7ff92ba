# second taken out of the GDS: the inverter left, in the ring, is matched to first
delete = ["second"]
cant_run = "instance second (inverter_comparator): the GDS holds 1 instance of inverter_comparator, the description 2"
