* transimpedance shaper
.subckt shaper SHIN SHOUT VINREP IBTIA PD PDB SH LG LGB AVDD AVSS
xamp VINREP SHIN SHOUT IBTIA PD PDB AVDD AVSS opamp
xfb SHOUT SHIN SH LG LGB AVSS shaper_fb
.ends shaper

* Feedback network with the peaking-time modes. 1 us: R_F2 168 kohm || C_F2 5.76 pF,
* tau2 = 0.97 us, 4.2 mV/fC at SHOUT. The charge amplifier's rise and the 88 ns
* output pole add about 0.3 us to every mode, so the modes scale tau2 by 0.28 and
* about 2.2, not 0.5 and 2. 0.5 us (SH high): MSH shorts R_F2B, R_F2's part at
* SHIN's end; the SHOUT step N Q / C_F2 stays, the leakage term N I_DET R_F2 falls
* to 0.28. 2 us (LG high): MSL opens and R_F2L adds 81 kohm (R_F2 x 1.48), and MLG
* puts C_F2X (2.88 pF) across through R_SX (C_F2 x 1.5): the step falls to 0.67 and
* the leakage term rises to 1.48, so that 50 fC at 10 nA tops at OUT where it does
* in the 1 us mode. With C_F2 alone (x 2.5) the gain fell to 0.40 and the
* integrator's noise weighed 2.5 times in charge: ENC 261 against 224 e- at tt.
* MSH and MLG have one end on SHIN, the virtual ground at VINREP, so their
* on-resistance does not follow the signal.
.subckt shaper_fb SHOUT SHIN SH LG LGB AVSS
* R_F2 168 kohm in two parts, 47 and 121 kohm; 995 ohm/um plus 963 ohm of ends at tt;
* MSL's 0.10 to 0.29 kohm (mode_sw) adds 0.06 to 0.17 % in the 1 us mode
XRF2A RFO RFM AVSS sky130_fd_pr__res_high_po_0p35 L=46.4
XRF2B RFM SHIN AVSS sky130_fd_pr__res_high_po_0p35 L=120.2
* 2 us: R_F2L 81 kohm more at SHOUT's end, shorted by MSL in the other modes;
* there MSL's gate, on AVDD, couples into the op-amp's output and not into SHIN
XRF2L SHOUT RFO AVSS sky130_fd_pr__res_high_po_0p35 L=80.5
XMSL SHOUT LGB RFO AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
* 0.5 us: W 4 L 0.15 is about 0.3 kohm at V_GS 1.1 V, under 1 % of the 47 kohm left
XMSH RFM SH SHIN AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
* C_F2 5.76 pF, 4 x 1.44 pF
XCF2A SHIN SHOUT sky130_fd_pr__cap_mim_m3_1 W=26.68 L=26.68
XCF2B SHIN SHOUT sky130_fd_pr__cap_mim_m3_1 W=26.68 L=26.68
XCF2C SHIN SHOUT sky130_fd_pr__cap_mim_m3_1 W=26.68 L=26.68
XCF2D SHIN SHOUT sky130_fd_pr__cap_mim_m3_1 W=26.68 L=26.68
* 2 us: C_F2X 2.88 pF, 2 x 1.44 pF, its top plate on CFX
XCF2E CFX SHOUT sky130_fd_pr__cap_mim_m3_1 W=26.68 L=26.68
XCF2F CFX SHOUT sky130_fd_pr__cap_mim_m3_1 W=26.68 L=26.68
* R_SX 30 kohm: at the loop's 6 MHz crossing it holds C_F2X's share of the
* feedback back, so the shaper's phase margin stays 61 deg at ff_hot; its 86 ns
* pole is folded into the mode's tau
XRSX CFX CFS AVSS sky130_fd_pr__res_high_po_0p35 L=29.2
* series switch: W 8 L 0.15, about 0.15 kohm, well under R_SX
XMLG CFS LG SHIN AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
* park: CFX on SHOUT, so the idle C_F2X holds no charge; SHOUT stays under 0.7 V
XMLP CFX LGB SHOUT AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
.ends shaper_fb
