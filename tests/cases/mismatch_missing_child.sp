* an instance of a cell that is not in the netlist
.subckt pair vdd vss a y
Xfirst vdd vss a y inverter
.ends pair
