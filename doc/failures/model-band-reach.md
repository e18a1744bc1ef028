# Kept band short of the target with the count one low

On the hand-made table of eight bands 75 MHz apart at 180 MHz/V, the search at vdd = 1.14 V with every count one low keeps a band that falls up to 2.3 MHz short of the target. This happens in windows up to 1.5 MHz wide near six of the seven boundaries between adjacent bands. The count is floored and then one low, so the faster band of the pair reads up to two counts nearer 256 than it is, and it can be kept up to half a band step plus two counts (about 67 MHz) above the target, beyond its reach of 57.6 MHz. A tie between the two counts keeps the slower code, which removed these windows at 1.2 V and narrowed them at 1.14 V, but the rest needs more overlap between bands or a longer count. The swept-target case at 1.14 V with the count one low stays in the tests as a listed miss.
