# Bias: npn VCE in the off state

The ctat follower and the core's eight-emitter transistor first had their collectors on the PMOS diode nodes, which float to about vcc − 0.2 V once the core is off. Their bases are then held only by unbiased diodes, so at ff they would have seen about 2.4 V VCE from a high impedance, beyond the 1.7 V limit. Each now has an npn cascode with its base on a tap of vcc (tap75 for the follower, tap60 for the core), which keeps both below 1.7 V whether the core is on, off or starting. The worst npn VCE in the four bias bench cases is 1.67 V at ff and ss (schematic).
