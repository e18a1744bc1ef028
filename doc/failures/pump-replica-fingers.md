# Pump: replica with narrower fingers

The first replica scaled the NMOS sink by finger width, 2.5 µm fingers against the main sink's 10 µm. In the DC sweep at tt (schematic, ideal reference) the up current came out at 139 µA against 202 µA down, because the narrow fingers carry about 45% more current at the same gate voltage in weak inversion. Every mirror device in the pump now has 5 µm by 1 µm fingers, and the replica takes a quarter of the fingers, which brought the mismatch under 1%.
