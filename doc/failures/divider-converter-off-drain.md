# cmos_to_cml: an off switch's drain above 1.32 V

The first cmos_to_cml held its npn cascode bases at vcc less one VBE, through a follower. An off switch carries no current, so its cascode's emitter, the switch's drain, floated up to about one small VBE below the base, 1.41 to 1.43 V at 125 °C with vcc at 2.625 V, and stayed there for as long as mc rested. The bases are now two VBE above vss from a diode stack, and a 60 kΩ bleed from each drain keeps the off cascode conducting. In a scratch bench of the two converters (schematic) the drains stayed between 0.66 and 0.90 V on and off from the hot supply crossing to ff at −40 °C. The cascodes' collector-emitter voltage reaches 1.90 V at the hot crossing, with the bases held by the diode stack and 96 fF.
