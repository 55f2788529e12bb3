* Stand-in cell for the playback's width test, written by hand: its output is
* a PWL source the test fills in, and its input drives nothing. The load
* inverter of the direct deck comes from the kit's netlist.
.include {{NETLIST}}

.subckt pwl_cell X A VDD VSS
v_out X VSS pwl({{PWL}})
.ends
