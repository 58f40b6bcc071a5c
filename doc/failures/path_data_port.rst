Data output of the path left open
=================================

The first behavioural lane aligned no bits: every demux output read 1 while the summers showed a 400 mV eye. The data latch of ``rx_path`` drove an internal net q, and the port d that feeds the demux and the other path's h2 wiring was connected to nothing, so the demux sampled a floating net. The latch now drives d and db directly, and the own h2 tap steers from them.
