.subckt loop_filter vctrl vtune vss

* zero
xr1 vctrl zero vss rppd w=2u l=84.9u $ 11 kohm, 257 ohm a square plus heads
xc1a zero vss cap_cmim w=86.6u l=86.6u $ 11.26 pf, a quarter of the 45 pf
xc1b zero vss cap_cmim w=86.6u l=86.6u $ second quarter
xc1c zero vss cap_cmim w=86.6u l=86.6u $ third quarter
xc1d zero vss cap_cmim w=86.6u l=86.6u $ fourth quarter

* second pole
xc2 vctrl vss cap_cmim w=18.2u l=18.2u $ 0.5 pf at 1.5 ff a square micron

* third pole, its capacitor is the varactor node of the oscillator
xr3 vctrl vtune vss rppd w=1u l=7.5u $ 2 kohm

.ends loop_filter
