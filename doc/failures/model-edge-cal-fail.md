# False cal_fail on the fastest and slowest bands

When only band 0 or only band 7 reaches the target, the search keeps that band, but its count can read 4 off 256 while the band still reaches the target. At vdd = 1.14 V a target 50 MHz above the park frequency of band 0, with the count one low, read 251 for N = 31 and N = 32 and set cal_fail with 7.6 MHz of reach left, and band 7 did the same 50 MHz below its park frequency with the count one high. The limit of 3 counts (47 MHz at 4 GHz) is narrower than an end band's reach of 3.7 counts plus the floor of the count. The count limit now applies inside the bank only. An end band that cannot reach the target drives vtune out of the window, and the acquisition retry then sets cal_fail because there is no further band in that direction.
