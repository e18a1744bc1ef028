# Pump: matching amplifier out of range at the low end

The matching amplifier first used two five-transistor stages, an NMOS pair and a PMOS pair, with their outputs tied. At vctrl = 0.25 V only the PMOS pair conducts, and its output cannot rise above its own source at about vctrl + 0.55 V, while the up source's gate needs about 0.78 V at ff. The replica then settled at 0.306 V instead of 0.25 V and the currents differed by 4% (DC sweep, ff, schematic). The amplifier now takes each pair's current through mirrors to a common output stage, so the output swings from about 0.15 V to vdd − 0.15 V whatever the input level.
