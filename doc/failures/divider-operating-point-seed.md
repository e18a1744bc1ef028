# Divider: operating point without the shunt

Once the supply detectors had a DC path, the divider deck was run without its 1 TΩ shunt. Its operating point still failed for one of the two swallow codes at tt with the level converters of the hot-crossing fix, and at ss with the first-loop converters: gmin stepping stopped on a singular matrix at the prescaler's tail emitters, the npn thermal nodes went to NaN, and the transient fallback stopped in the bias core (scratch operating-point runs, schematic). Dropping any one of the converters, the counters or the detector let it converge, so no single block was at fault, and solver options (iteration limits, gmin, source steps) only moved the failure between corners. The constant-gm core has a zero-current solution that Newton can head for from an all-zero start, and a single nodeset of 0.7 V on the core's base made the operating point converge for both codes at tt, ss, ff, both supply crossings, ss at −40 °C and ff at 125 °C with vdd at 1.14 V. The deck now carries that nodeset instead of the shunt.
