* Sampling mode pin: transmission gate.
vboot boot_s 0 0
rboot boot_s boot 50
