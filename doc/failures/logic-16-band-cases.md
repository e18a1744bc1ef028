# Logic bench: cases on 16 bands placed at a count boundary

The first run of the logic bench on the 16-band controller printed failures = 3 and the controller behaved as the model in every one. end_band_slow placed band 15 10 MHz above the target, 0.64 of a count, so its count read 256, not above the window, and the search made a fifth count where the case expected four. search_gap expected its two passes to count alike, but a count moves by one with the fb phase at the start of its window. out_of_reach_above timed cal_fail from hold release with 16 cycles to spare and read 530 cycles, because the pump's first pulses took vtune out of the window and back before it left for good. A later run of out_of_reach_below on the hand-made table shifted by 400 MHz locked, because band 15 still reached the target at 0.5 V. Fix: band 15 is placed 20 MHz above the target, search_gap checks that both passes count the same codes, cal_fail is timed from the start of the last run outside the window (515 cycles in both cases, for a rule of 512), and the out-of-reach tables are shifted by 500 MHz.
