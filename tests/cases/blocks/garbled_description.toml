# a description that is not Python
description = "tests/cases/blocks/garbled.py"
cant_run = "can't be read"
