Offset residual read while the taps turned on
=============================================

The first offset runs at all four corners used every sample of a search,
including the first one after h1 and h2 were switched to code 32. The tap
currents had not reached their new value by that sampling edge, so the
summer output of that sample belonged to neither tap state. The fit of the
cal zero took it at face value, and at tt seed 2 it moved the zero by about
5 mV, so the reported residual of that slicer came out near 10 mV against
about 5 mV from the settled samples.

The lane now marks the first sample of a path after its tap codes change,
and the searches leave it out. The model lane in the tests holds the old tap
codes for one sample after a change to check this.
