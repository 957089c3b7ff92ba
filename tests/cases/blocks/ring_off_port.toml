# a block that joins the ring's VSS to a net that is no port
description = "tests/cases/blocks/ring_off_port.py"
cant_run = "guard.VSS is on ground, which is no port of ring_off_port"
