Deck defaults overrode the run's range
======================================

The model bench wrote each deck as the header, the netlist and then the deck's own text. A deck that sets its defaults (``.param period=2u ibias=10u range=0`` in model/decks/channel.spice and in benches/static_pair.spice, which the noise deck includes) then defined range after the header's ``.param range=1``, and ngspice keeps the last definition of a parameter, so a run at range high simulated the low range. The bench now repeats the header's ``.param`` lines just before the deck's ``.end``, as signoff does with its own decks, and checks that SIGNOFF_RANGE, SIGNOFF_PERIOD and SIGNOFF_IBIAS agree with the header. Dependent parameters follow, because ngspice resolves ``.param dc_full={range * 200 + 200}`` with the last range. In a run at range high every deck of the run folder ends with ``.param range=1.0``, the transistor channel reads ±0.502 V at ±400 fF and the transfer noise changes.

Seen in the model bench at tt with ``--at range=1``, and in a scratch deck that defines range before and after a dependent parameter.
