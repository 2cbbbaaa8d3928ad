power split deck
.include /kit/header.spice
.include /project/top.spice
vdda vdda 0 1.8
vddd vddd 0 1.8
xtop vdda vddd 0 in
+ out top
c1 out 0 10f

.control
tran 10p 4n 0 10p
wrdata held.txt v(out) i(vdda)
.endc
.end
