* three blocks on the analog supply and a kit buffer on the digital one

.subckt other VDDA VSS A
r1 VDDA A 1k
.ends other

.subckt top VDDA VDDD VSS IN
+ OUT
xbuf IN VSS VSS VDDD VDDD in_b sky130_fd_sc_hd__buf_1
cw_in in_b VSS 5f
* bias first
xbias VDDA VSS nbias bias
xring VDDA VSS nbias
+ in_b p1 ring wn=0.42
xload p1 VSS vdda out_buffer
rleak VDDA VSS 1meg
.ends top
