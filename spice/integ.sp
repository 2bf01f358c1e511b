* active integrator with an RC output pole
.subckt integ SHOUT OUT VINREP IBINT PD PDB SH SHB LG LGB AVDD AVSS
xamp VINREP sum oa IBINT PD PDB AVDD AVSS int_amp
xfb SHOUT sum oa OUT SH SHB LG LGB AVDD AVSS integ_fb
.ends integ

* Input and feedback network, tau3 = R4 C3 = 0.52 us, A_I = R4/R3 = 4.25, and the
* output pole R_OUT (C_OUT + 2 pF load) = 88 ns. The op-amp's output stage is flat out
* to tens of MHz; R_OUT C_OUT cuts that band. Peaking-time modes scale C3 alone, so
* A_I and the leakage term stay: 0.5 us (SH high) takes C3M out (C3 1.15 pF, tau3 x
* 0.28), 2 us (LG high) puts C3X in (C3 11.3 pF, tau3 x 2.75). Each series switch sits on SUM, the virtual ground; each idle capacitor is
* parked with its free plate on OA through a transmission gate (OA spans 0.4 to 1.35 V).
.subckt integ_fb SHOUT SUM OA OUT SH SHB LG LGB AVDD AVSS
* R3 30 kohm
XR3 SHOUT SUM AVSS sky130_fd_pr__res_high_po_0p35 L=29.2
* R4 127 kohm
XR4 OA SUM AVSS sky130_fd_pr__res_high_po_0p35 L=127.12
* C3 4.13 pF: 1.15 pF fixed and C3M, 2 x 1.49 pF, on MSHB
XC3A SUM OA sky130_fd_pr__cap_mim_m3_1 W=23.8 L=23.8
XC3C C3M OA sky130_fd_pr__cap_mim_m3_1 W=27.1 L=27.1
XC3D C3M OA sky130_fd_pr__cap_mim_m3_1 W=27.1 L=27.1
* closed in the 1 and 2 us modes: W 4 L 0.15, about 0.3 kohm, 0.9 ns with 2.98 pF
XMSHB C3M SHB SUM AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
* park of C3M in the 0.5 us mode
XMPMN C3M SH OA AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMPMP C3M SHB OA AVDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
* 2 us: C3X 7.2 pF, 7 x 1.03 pF
XC3E C3X OA sky130_fd_pr__cap_mim_m3_1 W=22.51 L=22.51
XC3F C3X OA sky130_fd_pr__cap_mim_m3_1 W=22.51 L=22.51
XC3G C3X OA sky130_fd_pr__cap_mim_m3_1 W=22.51 L=22.51
XC3H C3X OA sky130_fd_pr__cap_mim_m3_1 W=22.51 L=22.51
XC3I C3X OA sky130_fd_pr__cap_mim_m3_1 W=22.51 L=22.51
XC3J C3X OA sky130_fd_pr__cap_mim_m3_1 W=22.51 L=22.51
XC3K C3X OA sky130_fd_pr__cap_mim_m3_1 W=22.51 L=22.51
* series switch: W 8 L 0.15, about 0.15 kohm, 1.1 ns with 7.2 pF
XMLG C3X LG SUM AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
* park of C3X in the 0.5 and 1 us modes
XMPXN C3X LGB OA AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMPXP C3X LG OA AVDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
* R_OUT 10.9 kohm
XROUT OA OUT AVSS sky130_fd_pr__res_high_po_0p35 L=10
* C_OUT 6.0 pF, 3 x 2.0 pF
XCOUTA OUT AVSS sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
XCOUTB OUT AVSS sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
XCOUTC OUT AVSS sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
.ends integ_fb
