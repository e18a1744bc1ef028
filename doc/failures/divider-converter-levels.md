# cmos_to_cml: swing and cascode voltage

The first cmos_to_cml took its tail current from an NMOS diode fed by a resistor from vcc, so its swing followed vcc less one VGS and fell to 0.23 V at ss, below the 0.25 V that every CML input may assume (scratch bench into 25 fF, schematic). Its npn cascodes had their bases on a resistor divider and saw 1.97 V from collector to emitter at ff, above the 1.7 V allowed with a high-impedance base. The tail is now an npn mirror of a reference that carries vcc less one VBE over rppd, so the swing is a ratio of resistors (0.30 to 0.34 V over the corners), and an emitter follower with a 96 fF capacitor holds the cascode bases.
