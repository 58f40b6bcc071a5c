Differential .meas in the channel bench
=======================================

Every figure of the first channel bench came out as failed, because ngspice-45
does not form ``vdb(a,b)`` of two nodes inside a ``.meas`` and reports "no such
vector". We put a unity-gain E source across each receive pair and measure
``vdb`` of its single output. Note also that ngspice skips every ``.meas`` in
batch mode when a raw file is written, so the plot runs the deck a second time.
