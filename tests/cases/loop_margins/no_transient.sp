* Loop bench with AC runs only

* corner header and netlist
Vsupply vdd 0 1.2

.control
op
ac dec 20 10 1g
.endc
.end
