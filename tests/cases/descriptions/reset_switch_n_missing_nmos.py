from dendrite import NmosResetSwitch

cell = NmosResetSwitch("reset_switch_n_missing_nmos")
