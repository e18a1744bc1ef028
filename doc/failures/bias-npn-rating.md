# Bias: npn collector-emitter voltage above 1.6 V

The kit's npn13G2 model card rates vce at 1.6 V, not the 1.7 V that the first bias cell was drawn to. The bias bench's seven supply and enable cases, scanned at tt, ss, ff and at both supply crossings (schematic), put three devices above 1.6 V. The follower that sets the lower cascode bias (xqcascode) reached 1.615 V at ff as the core started, with its base on the resistor string. Its collector resistor is now 45 kΩ instead of 30 kΩ, which takes it below 1.6 V in every case while its emitter, the cascode bias, is unchanged. Two remain above the rating and are not mended. The ctat follower xq5 sits at 1.84 V for as long as enable is low at 125 °C with vcc at 2.625 V (1.65 V at tt), because its emitter falls to vss while its cascode holds the collector one small VBE below tap75, and its base is held only through the diode xq4 and the enable clamp. The ptat cascode xq2c reaches 1.67 V for a few nanoseconds at the enable edge at ff, before the mirror's diode node has come down, against 1.28 V settled, with its base on tap60 of the 250 kΩ string. Neither base is driven from a low impedance, so neither is shown safe by its base drive.

Both are now mended. An eight-emitter diode from the cascode bias to xq5's emitter holds that emitter about one small VBE below the cascode bias while the core is off and is reverse biased once the core runs, and 0.2 pF from the enable clamp to the ptat mirror's diode node pulls that node down at the enable edge, before q2 turns on and drops xq2c's emitter. The bias bench's scan over its supply and enable cases (schematic) then gave a largest npn vce of 1.415 V at tt, 1.408 V at ss, 1.556 V at ff, 1.568 V at ss with 125 °C, vcc 2.625 V and vdd 1.14 V, 1.523 V at ff with −40 °C, vcc 2.375 V and vdd 1.26 V, and 1.589 V at ff with 125 °C, vcc 2.625 V and vdd 1.14 V. The hold diode made the operating point of the pump's current decks harder to find (doc/failures/pump-current-deck-operating-point.md).
