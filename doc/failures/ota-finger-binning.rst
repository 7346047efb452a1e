Multi-finger devices took the wrong model bin
=============================================

The OTA's repeated unit devices were once merged into single instances with nf (six fingers of 6/0.75 um as one w=36 nf=6 device, and so on) to cut the device count. ngspice picks the kit's size bin from the total width, not the width of one finger, so a 2/2 um sink unit written as w=6 nf=3 moved from the bin for 1 um to 3 um widths to the bin for 5 um to 7 um. That bin has a negative Pclm at -40 C, which the model check reports as fatal and which signoff's runs pass over because they skip the model check. The OTA keeps its repeated single-finger units, each of which lies in the bin that was characterised for its width.

Seen in a scratch operating-point run at ss_cold with the model check on.
