* netlist check case: an instance of a cell that no netlist holds

.subckt case_lost IN OUT VDD VSS
x1 IN OUT VDD VSS case_missing
.ends case_lost
