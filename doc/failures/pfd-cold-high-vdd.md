# Detector: reset AND above 1.32 V at ss, −40 °C and vdd 1.26 V

At ss and −40 °C with vdd at 1.26 V and vcc at 2.375 V the pump bench gave lv_max_v = 1.343 V in xpfi2, and some device stayed above 1.32 V for 87 ps a cycle (nominal devices, schematic). The 1.343 V lies between xpfi2's drain and its source and bulk, because q_fb falls 83 mV below ground as the reset ends. The falling q_f couples into q_fb through the inverter's own gate-drain capacitance, mostly xpfi2's, and the falling q_r and rst couple in through xpan's channel. At that moment xnfi2 is losing its hold, since its gate is falling too, and xpfi2 has not turned on yet. Zero-volt probes in the bench's last charge deck at the bottom of the tuning window measured 18 µA through xpfi2 and 10 µA through xpan against 28 µA of hold from xnfi2 while q_fb fell. As the reset starts, q_fb also rises 73 mV above vdd, kicked by the rising q_f through xnfi2, which puts 1.33 V across xnfi2 and xnaz. The high thresholds at ss and −40 °C widen the part of each edge in which neither device of the inverter holds q_fb, and vdd = 1.26 V leaves only 60 mV below the rating.

The same runs take other detector nodes past 1.32 V, outside the reset AND. ck_r and ck_f fall 79 mV below ground on the input's rising edge, which puts 1.339 V across the clock inverters and the arming PMOS (1.347 V in xpfc in the one mismatch sample whose runs completed), ua reaches 1.328 V and dn 1.322 V. The bench therefore still reads 1.339 V at this combination with the reset AND mended.

Three changes were run through the pump bench at this combination (nominal devices, schematic).

1. xpan narrowed from 0.5 µm to 0.3 µm to couple less of q_r's fall. The reset AND still reached 1.336 V (q_fb 76 mV below ground), and the reset pulse grew from 224 to 248 ps. At −40 °C xnan's body effect stops rst well below vdd, so xpan carries most of the reset delay.
2. The inverter doubled (xnfi2 4.44 µm, xpfi2 6.72 µm) to hold q_fb harder. It gave 1.321 V (q_fb from 61 mV below ground to 57 mV above vdd) and a reset pulse of 234 ps. The doubled gate load on q_f also moved the zero-charge skew at the top of the window from 9.7 to 3.6 ps.
3. xpfi2's gate placed behind a 2 kΩ rppd (xrfi2), so xpfi2 lets go of q_fb late as q_f rises while xnfi2 still pulls q_fb down at once. A 2 µm NMOS (xnak) gated by rst holds q_fb low until the reset has ended. xnak's gate loads rst, so xpan is 1.5 µm to win that time back. The reset AND now reaches 1.311 V, with q_fb between 49 mV below ground and 51 mV above vdd, and it stays under 1.32 V with the sf and fs models at the same combination (scratch runs of the final charge decks). This change is kept.

Scratch runs of the final charge decks at this combination also tried a resistor in both inverter gates, 2 to 16 fF on q_fb and the rst-gated NMOS alone. None kept both excursions of q_fb within 60 mV of the rails without lengthening the reset pulse by 23 ps or more, and the reset pulse at ss is already within 8 ps of its 300 ps limit.

The kept change has two costs. After the reset xnak and xnaz hold each other until xpfi2 outpulls xnak, so rst stays high 55 to 100 ps longer than before (final charge decks at tt, ss, ff and at this combination). q_f no longer sees xpfi2's gate directly, and dn's largest voltage at ff rose from 1.3115 to 1.3131 V nominal and from 1.3151 to 1.3163 V over the five mismatch samples. The detector now holds two more kit devices, so its mismatch samples are a different draw for the pump than before.

| Pump bench, schematic, before and after | tt | ss | ff | ss, −40 °C, vdd 1.26 V, vcc 2.375 V |
|---|---|---|---|---|
| Static phase error, nominal (ps) | 8.4, 9.0 | 16.9, 16.0 | 3.5, 5.2 | 9.7, 9.6 |
| Static phase error, 5 samples (ps) | 5.5 to 19.9, 3.1 to 12.0 | 10.4 to 31.7, 7.0 to 21.5 | 1.3 to 14.1, 2.0 to 6.0 | not run |
| Reset pulse, nominal (ps) | 209.0, 208.6 | 292.4, 290.5 | 152.3, 155.6 | 224.5, 221.8 |
| Reset pulse, 5 samples (ps) | 202.6 to 213.5, 204.3 to 210.5 | 286.1 to 301.0, 288.4 to 296.4 | 146.6 to 154.1, 149.7 to 153.9 | not run |
| Largest lv voltage, nominal and samples (V) | 1.2519 to 1.2572, 1.2524 to 1.2573 | 1.1895 to 1.1945, 1.1895 to 1.1945 | 1.3115 to 1.3151, 1.3121 to 1.3163 | 1.3428, 1.3386 (nominal) |

At the crossing four of the five mismatch samples stopped before the change, each in its first charge run at the top of the window, where the third attempt of the retry ladder found an operating point with the ref register set, so no up pulse started. The samples there were not run after the change. The spur bench at tt gave −85.5 dBc before and −89.0 dBc after.
