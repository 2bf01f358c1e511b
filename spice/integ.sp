* active integrator with an RC output pole
.subckt integ SHOUT OUT VINREP IBINT PD PDB AVDD AVSS
xamp VINREP sum oa IBINT PD PDB AVDD AVSS int_amp
xfb SHOUT sum oa OUT AVSS integ_fb
.ends integ

* input and feedback network, tau3 = R4 C3 = 0.52 us, A_I = R4/R3 = 4.25, and the
* output pole R_OUT (C_OUT + 2 pF load) = 88 ns. The op-amp's output stage is flat out
* to tens of MHz; R_OUT C_OUT cuts that band.
.subckt integ_fb SHOUT SUM OA OUT AVSS
* R3 30 kohm
XR3 SHOUT SUM AVSS sky130_fd_pr__res_high_po_0p35 L=29.2
* R4 127 kohm
XR4 OA SUM AVSS sky130_fd_pr__res_high_po_0p35 L=127.12
* C3 4.11 pF, 4 x 1.03 pF
XC3A SUM OA sky130_fd_pr__cap_mim_m3_1 W=22.51 L=22.51
XC3B SUM OA sky130_fd_pr__cap_mim_m3_1 W=22.51 L=22.51
XC3C SUM OA sky130_fd_pr__cap_mim_m3_1 W=22.51 L=22.51
XC3D SUM OA sky130_fd_pr__cap_mim_m3_1 W=22.51 L=22.51
* R_OUT 10.9 kohm
XROUT OA OUT AVSS sky130_fd_pr__res_high_po_0p35 L=10
* C_OUT 6.0 pF, 3 x 2.0 pF
XCOUTA OUT AVSS sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
XCOUTB OUT AVSS sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
XCOUTC OUT AVSS sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
.ends integ_fb
