Trim search stopped on a slicer still resolving
===============================================

The bisection for the trims' switching points failed at ss_hot in its last
steps. The input there lay within a fraction of a millivolt of the switching
point, the StrongARM had not resolved when the clock fell, and its SR latch
was left at 0.24 V, so the logic read refused it. At that input either
decision keeps the switching point inside the bracket, so the search now
reads each latch against half the supply at the end of its run.
