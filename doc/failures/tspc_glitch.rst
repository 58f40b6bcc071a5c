TSPC output glitch while q stays low
====================================

In the first demux2 check at tt, q1 pulsed high for about 3 ps on a rising clock edge that captured a 0 while q was already 0. The clocked pull-down of the third stage conducts before the second stage has discharged, so the held-high node dipped to 0.26 V and the output inverter switched. We cut both third-stage NMOS devices of dff and demux2 to 1 fin, which keeps that node above 0.46 V and q below 10 mV. div2 keeps 2 fins because it toggles on every edge.
