# Detector: devices above 1.32 V at ff

The first detector took some lv device past 1.32 V on every reference edge at ff: 1.42 V at most, and above the limit for up to 210 ps a cycle over the mismatch samples of the first loop's pump bench (schematic), 1.36 V at tt. The nominal ff charge run of the pump bench showed three causes. When both registers reset, q_r falls through the 4 µm PMOS half of the pass-gate AND while q_f, falling at the same moment, is turning q_fb's driver over, so the channel coupling pulled q_fb 155 mV below ground. As the reset ended, the 2 µm reset NMOS left its channel charge on x, 115 mV below ground, held there only by the 2 µA keeper for about 100 ps, which was most of the time over the limit. The rest were Miller kicks of 50 to 90 mV on lightly loaded nodes (ck, the two reset delay inverters, the register outputs) against the 60 mV that vdd = 1.26 V leaves. The PMOS half of the AND is now 0.5 µm, since it only tops up the level, and the AND drives both reset gates itself, so the two delay inverters and their kicks are gone and the reset falls slowly enough to leave little charge on the now 1 µm reset NMOS's x. The register outputs are half size, the evaluate NMOS next to the clock 1.5 µm, the arming PMOS 0.3 µm, and the input inverters 0.5 µm with a stronger clock NMOS. A trial with both evaluate NMOS at 1 µm let the reset arrive before y had settled, and mismatch then moved the up and dn pulses apart by up to 90 ps at ff. Input inverters of 0.3 µm met the limit too but added their delay mismatch to the static phase error. The pump bench now reads 1.311 to 1.314 V at ff, 1.252 to 1.254 V at tt and 1.189 to 1.192 V at ss over the nominal run and five mismatch samples, with reset pulses of 148 to 153 ps at ff, 206 to 215 ps at tt and 289 to 305 ps at ss.
