* two levels of cells for the node walker
.subckt half A Y VDD VSS
r1 A Y 2k
c1 Y VSS 0.5p
.ends

.subckt stage A Y VDD VSS wn=0.42
r1 A mid 1k
c1 mid VSS 0.5p
x1 mid Y VDD VSS half
.ends

.subckt pair IN OUT VDD VSS
xa IN n1 VDD VSS stage wn=0.84
xb n1 OUT VDD VSS stage
.ends
