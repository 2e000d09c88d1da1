* an instance of a cell that no netlist defines
x1 a 0 nosuchcell
vin a 0 1
.control
op
.endc
.end
