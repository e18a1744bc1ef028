# output bench: duty case read while the trim of one ss sample still settled

With the synchronizer's master loads halved, the duty case of ss mismatch sample 2 read 52.60 % over the 43 to 54 ns window (output bench, ss, sample 2, schematic), against the 52 % limit. The trim of that sample had not reached its running level 41 ns after enable, and the same waveform is in the circuit before the change, whose gate case stopped that sample's run before its duty was read.

In the chip, enable rises when the band search starts and clk_en only at lock, microseconds later, so the trim has settled long before clk_out carries a pulse.

Fix: the duty case runs to 74 ns and reads the 11 periods from 63 ns, 61 ns after enable. The duty was then 49.64 to 50.84 % at tt, 49.61 to 51.64 % at ss and 49.42 to 50.48 % at ff over the nominal run and five samples (output bench, schematic), and the bench took about 13, 15 and 14 CPU-minutes at tt, ss and ff against 9, 14 and 11 with the earlier window (signoff sim, three corners at once on eight cores).
