* netlist check cases: an inverter, and a cell that uses it three ways

.subckt case_inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends case_inv

.subckt case_top IN OUT VDD VSS
* joined only by case: input on its own output
x1 in IN VDD VSS case_inv
* input tied to a rail, and an ordinary stage
x2 VSS mid VDD VSS case_inv
x3 IN OUT VDD VSS case_inv
.ends case_top
