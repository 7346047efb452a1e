Model outputs reset on the strobe's own edge
============================================

The first model set `sample` low and the outputs back to vcm in the same block on the rising clock edge. A testbench that reads the outputs on the falling edge of `sample` then read 0 V for ±200 fF, because the outputs had already been reset in that time step. The channel's strobe falls 2 ns to 6 ns before p2 ends and the outputs only move a gap later, so the model now drops the strobe on the clock edge and resets the outputs 5 ns later (parameter GAP_NS).

Seen in the model's testbench, model/charge_amplifier_tb.sv, in Icarus Verilog.
