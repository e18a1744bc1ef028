# Band search: 128-cycle binary steps keep a band short of the target

Before the 16-band search was fixed, a variant of aalis/band_search.py with 128-cycle windows in the first three binary steps (the fourth step and the fifth count at 256) was swept over targets 0.5 MHz apart, with every count one low, on the hand-made table of 16 bands at 1.14 V and on the interim tt and ss tables. It kept a band that could not reach the target for 155, 164 and 230 of the swept targets, up to 16.5, 16.7 and 21.2 MHz short, where 256-cycle windows on every step left at least 3.0, 11.2 and 6.3 MHz of reach. Cause: a 128-cycle count resolves 31.25 MHz at N = 32, so a band up to 62.5 MHz too fast can read 128 with the count one low, and the binary search then brackets the target one band too fast. Fix: every count spans 256 reference cycles. It costs 384 cycles (3.07 µs) of lock time against the shorter steps, and the model's cold start on the hand-made table stays at 16.12 µs.
