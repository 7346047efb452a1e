* Channel start values

* The CMFB node is reached only by capacitors. At the operating point it is
* held where the switched capacitors hold it in steady state, at vbcm plus the
* output common-mode error, so that the first cycles do not go into settling
* the common mode. The path opens 1 ns into the run. The virtual grounds
* start at vcm.
bstart 0 xbench.xdut.cmfb i = (time < 1n) ? 1e-3 * (v(xbench.xdut.vbcm) + (v(outp) + v(outn)) / 2 - v(xbench.vcm) - v(xbench.xdut.cmfb)) : 0
.ic v(stp)=0.9 v(stn)=0.9
