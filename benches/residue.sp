Hokan-Monitor residue: sampling network and DAC at the transitions 5|6, 127|128 and 249|250
.include benches/boot_low.spice
.include benches/residue_frames.spice
.end
