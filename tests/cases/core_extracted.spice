* An extracted core in the form Magic writes it: devices numbered, one of each
* kind, a PMOS stack of each array split by its middle node (the middle
* device first in one, last in the other), and dummies.
.subckt fe_core IN CSAOUT FOLD VGG SHIN CFRST
+ AVSS
X0 AVSS AVSS sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X1 SHIN CSAOUT sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X2 FOLD IN AVSS AVSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29
+ w=10 l=0.5
X3 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
X4 net_1 VGG CSAOUT CSAOUT sky130_fd_pr__pfet_01v8 w=0.84 l=20
X5 net_1 VGG SHIN CSAOUT sky130_fd_pr__pfet_01v8 w=0.84 l=20
X6 m1n VGG IN CSAOUT sky130_fd_pr__pfet_01v8 w=0.84 l=20
X7 m1n VGG CSAOUT CSAOUT sky130_fd_pr__pfet_01v8 w=0.84 l=20
X8 CSAOUT CSAOUT CSAOUT CSAOUT sky130_fd_pr__pfet_01v8 w=0.84 l=20
X9 IN swm AVSS sky130_fd_pr__res_high_po_0p35 l=998.31
X10 CSAOUT CFRST swm AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 IN AVSS 40f
.ends fe_core
