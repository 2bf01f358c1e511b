* transimpedance shaper
.subckt shaper SHIN SHOUT VINREP IBTIA PD PDB AVDD AVSS
xamp VINREP SHIN SHOUT IBTIA PD PDB AVDD AVSS opamp
xfb SHOUT SHIN AVSS shaper_fb
.ends shaper

* feedback network, tau2 = R_F2 C_F2 = 0.97 us, 4.2 mV/fC at SHOUT
.subckt shaper_fb SHOUT SHIN AVSS
* R_F2 168 kohm; 995 ohm/um plus 963 ohm of ends at tt
XRF2 SHOUT SHIN AVSS sky130_fd_pr__res_high_po_0p35 L=167.54
* C_F2 5.76 pF, 4 x 1.44 pF
XCF2A SHIN SHOUT sky130_fd_pr__cap_mim_m3_1 W=26.68 L=26.68
XCF2B SHIN SHOUT sky130_fd_pr__cap_mim_m3_1 W=26.68 L=26.68
XCF2C SHIN SHOUT sky130_fd_pr__cap_mim_m3_1 W=26.68 L=26.68
XCF2D SHIN SHOUT sky130_fd_pr__cap_mim_m3_1 W=26.68 L=26.68
.ends shaper_fb
