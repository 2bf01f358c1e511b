* active integrator
.subckt integ SHOUT OUT VINREP IBINT PD PDB AVDD AVSS
xamp VINREP sum OUT IBINT PD PDB AVDD AVSS opamp
xfb SHOUT sum OUT AVSS integ_fb
.ends integ

* input and feedback network, tau3 = R4 C3 = 0.9 us, A_I = R4/R3 = 6.5
.subckt integ_fb SHOUT SUM OUT AVSS
* R3 30 kohm
XR3 SHOUT SUM AVSS sky130_fd_pr__res_high_po_0p35 L=29.2
* R4 195 kohm
XR4 OUT SUM AVSS sky130_fd_pr__res_high_po_0p35 L=195.0
* C3 4.62 pF, 3 x 1.54 pF
XC3A SUM OUT sky130_fd_pr__cap_mim_m3_1 W=27.75 L=27.75
XC3B SUM OUT sky130_fd_pr__cap_mim_m3_1 W=27.75 L=27.75
XC3C SUM OUT sky130_fd_pr__cap_mim_m3_1 W=27.75 L=27.75
.ends integ_fb
