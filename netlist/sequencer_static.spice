* sequencer held in its settled state, for operating points and AC runs
*
* A clocked sequencer has no operating point, and the co-simulated one in
* Icarus can't be reused after a deck's first analysis (under load it hung
* the next analysis; doc/design_notes.rst, "Hang in a loop deck"). Nothing
* in the analog macro reads READY, so the DC and AC benches hold it high, as
* in service, through the same VDD_CORE buffer as the clocked netlist.

.subckt sequencer_static CLK PD WIN READY VDD_CORE VSS
XREADY READY VDD_CORE VDD_CORE VSS sg13g2_buf_2
.ends sequencer_static
