CTLE boost with low passives at slow process
============================================

The crossed corners (``doc/corners.rst``) put slow process with every resistor
and capacitor at 0.8. There the CTLE reached 4.6 dB of boost at 6 GHz against
6 dB, because the smaller degeneration resistor stands against the input
pair's 1/gm, and the model eye at ss_hot with those passives fell to 25.5 mV.

We tried a source network of 520 ohm and 800 fF in place of 320 ohm and
600 fF. The ``ctle`` deck gave 6.4 dB at ss_hot and 6.6 dB at ss_cold with
the passives at 0.8, and the model at ss_hot with those passives rose to
37.2 mV. At the locked slow corners, with the passives at 1.2, the same
network boosted 10.7 and 11.6 dB. The pulse at the slicer became narrow enough
that the lane's best sampling instant lay 8 to 14 ps from the instant chosen
on the model at ss_cold and ss_hot (from the lane's margin scans), and the
model's eye at ss_cold came out 27% above the lane's against the 20% that
``model_agreement`` allows. The lane had no errors.

The network went back to 320 ohm and 600 fF. A fix needs a boost that holds
6 dB with the passives at 0.8 without over-equalising at 1.2, for example a
degeneration capacitor that tracks the resistor less, and a characterisation
whose sampling instant agrees with the lane's to a few ps at every corner.
Our row ``ctle_boost_low_passives`` prints the low-passives boost at the slow
corners and stands in ``signoff/pending`` until then.
