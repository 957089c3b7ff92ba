from dendrite import ResetSwitch

cell = ResetSwitch("reset_switch_missing_pmos")
