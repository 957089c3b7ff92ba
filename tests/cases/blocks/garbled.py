from dendrite import Block, Instance

cell = Block(
    "garbled",
    port_order=("A", "VSS"
    instances=
