# Acquisition retry stepped toward the middle of the bank

The first rule for a retry moved the band one step toward the middle of the bank when vtune left the window. That is the wrong way whenever the target lies beyond the kept band on the outer side, for example band 1 with vtune at the upper rail, which needs band 0 and was sent to band 2. The direction now comes from the tuning monitor alone: tune_low selects the next slower band and tune_high the next faster one, at any code. A step past code 0 or code 7, or a third exit from the window, sets cal_fail.
