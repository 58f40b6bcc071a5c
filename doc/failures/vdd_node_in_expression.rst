Lane cut off its supply by a node called vdd
============================================

On the behavioural lane the odd summer moved up by 30 mV when its offset DAC was set to pull it down. ``listing expand`` showed that every node called vdd inside the lane had become ``{vdd}``, the name of the supply parameter, so the demux and the offset DAC's steering input hung on a floating node instead of the supply. The rename came from the instance line of the lane, whose supply node was also called vdd, once behavioural subcircuits with their own parameters were in the deck. The lane deck now names its supply node ``supply``, and ``listing expand`` shows no renamed node.
