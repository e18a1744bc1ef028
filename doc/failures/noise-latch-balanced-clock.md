# Noise: no operating point for a divide_by_two with a balanced clock

The first switching point tried for the CML dividers was the clock held at its crossing. In the development run at tt the operating point of a divide_by_two (and of the prescaler) with a balanced DC clock did not converge, because both latches are then half transparent and the hold pairs' loop gain exceeds one, so the latch ring has no well-conditioned DC state. Fix: the divider's output stage is taken in the state in which its output edge is made, the slave latch transparent under a static clock and its data inputs held equal by a bench source through the master's own load resistors, so that the output sits at its crossing with the hold pair off. The clock followers' noise is taken from the same point.
