Clocked loop window too short with junction areas
=================================================

With the junction areas in the symbols, the lane at ss_hot stopped in its characterisation with "settling needs rising and falling steps of the other path's decision".
The loop itself toggled as intended, and the h1 steps were clean.
The clocked-loop deck of the characterisation (now ``sevrx/characterise/loop.py``) stopped at 0.9 ns, and only sampling instants between 0.43 ns and 0.73 ns are used, which is less than two clock periods.
The junction capacitance on the clock buffer moved the odd clock edge to 725 ps, so with the aperture added its second instant fell past 0.73 ns and the odd path kept one instant, which cannot hold both a rising and a falling step.
The fix is to run the loop deck to 1.1 ns (``LOOP_STOP``), which gave three instants of each path in the four runs made with it (ss_hot, ss_hot_rc08 and tt) and costs about a fifth more of that short deck.
