Strobe times rounded in the deck
================================

The channel benches used to find each strobe edge with `meas` and read the output there with `find ... at=$&t`. `$&` passes a value on with six digits, so a sample time such as 2.400095e-05 s became 2.40009e-05 s and each sample was taken up to 100 ps before the crossing, where the strobe edge kicks the output by a few µV. The sample tables were also written with six digits. The benches now write the waveforms with `wrdata` and measure/strobe.py interpolates the exact crossing. inl at tt moved from 0.01051 % FS to 0.01069 % FS and settle at tt from 0.00677 % FS to 0.00688 % FS. Replaying the old rounding on the new waveforms gives the old figures exactly.

Seen in the inl and settle benches at tt and ss_cold, old and new decks on the same commit.
