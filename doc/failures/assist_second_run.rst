O assist taken up again after a trim search
============================================

With the characterisations remade on the per-bit tap DAC, the logic bench's
``assist_window`` case failed at tt. The even path's O stepped once a window
from cycle 281 to 433, the next window held no change, the error trim stepped
down one code at cycle 449, and O took one more step at cycle 457. The twin
did the same on every cycle.

That is the assist as the training rules describe it. O steps while a trim
is pinned at its rail with one-sided votes, and once those votes balance,
both trims of the path search again from where they are, after which a trim
back at its rail asks for O once more. The case, however, required one O step
in every window from the first O step to the last, as if the assist were
always one unbroken run. The old tt characterisation happened to give one.

The case now requires that every window holding an O change holds only that
change, of one code, at the window's end, and that O steps more than a window
apart have a trim search between them. It still fails on O stepping twice in a
window, every other window with no search between (finding 38) or by two
codes, as ``tests/test_logic_bench.py`` shows, and on the remade tt
characterisation it passes with 21 even and 20 odd O steps.
