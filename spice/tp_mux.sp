* Test-pulse mux: C_INJ's bottom plate INJ on TP when TPEN is high, on AVSS when
* low. TP spans AVSS to AVDD, which an nfet alone passes only to about 0.85 V, so
* the path to TP is a transmission gate. Only C_INJ (40 fF) hangs on INJ: a few
* kohm settles it in well under the 10 ns edge. L 0.5: with TPEN low the gate
* holds the whole of AVDD between TP and INJ, in power-down too, and at L 0.15
* its pfet leaked 0.42 nA at tt (mode_sw bench).
.subckt tp_mux TP INJ TPEN TPENB AVDD AVSS
XMTN INJ TPEN TP AVSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMTP INJ TPENB TP AVDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
* to AVSS while disabled: holds INJ against TP's edge through the open gate
XMGN INJ TPENB AVSS AVSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
.ends tp_mux
