* Sampling mode pin: bootstrapped, from reset on.
vboot boot_s 0 {vdd}
rboot boot_s boot 50
