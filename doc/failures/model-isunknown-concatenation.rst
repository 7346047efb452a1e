Unknown-output check fired on known outputs
===========================================

The model's testbench checked every instance's strobe at once with ``$isunknown({sample_low, sample_high, ...})``. Icarus Verilog 13.0 returns 1 for a concatenation of logic variables even when every bit is 0 or 1, so the check reported an unknown output on every clock edge while each output was a valid number. A one-line module with two logic variables set to 0 reproduces it (``$isunknown(a)`` gives 0, ``$isunknown({a, b})`` gives 1). The testbench now checks each instance through a function of one strobe and its two outputs, and ``$isunknown`` only ever sees a single bit.

Seen in model/charge_amplifier_tb.sv in Icarus Verilog 13.0, after the high-range, cubic and period instances were added.
