* Channel start values
* The CMFB node and the virtual grounds are reached only by capacitors, so
* they start near their working levels instead of at an arbitrary point.
.ic v(xbench.xdut.cmfb)=0.8 v(stp)=0.9 v(stn)=0.9
