Hokan-Monitor dc: eight DC inputs across full scale
.include benches/boot_low.spice
.include benches/dc_inputs.spice
.end
