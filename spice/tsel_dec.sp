* Peaking-time decoder on AVDD, from the TSEL level shifters: SH = TSEL0 and not
* TSEL1 (the 0.5 us mode), SHB its complement. TSEL1 alone gives the 2 us mode, so
* TSEL = 11 is the 2 us mode too. Static CMOS, no current at rest. L 1 for the
* leakage: an off device at L 0.15 holds all of AVDD and leaked about 11 nA each
* at ff, 70 C, in power-down too (ipd bench); nothing here needs speed.
.subckt tsel_dec T0B T1 SH SHB AVDD AVSS
* SH = NOR(T0B, T1): series pfets twice the nfets' width
XMPA pm T0B AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMPB SH T1 pm AVDD sky130_fd_pr__pfet_01v8 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMNA SH T0B AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMNB SH T1 AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
* SHB
XMPI SHB SH AVDD AVDD sky130_fd_pr__pfet_01v8 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMNI SHB SH AVSS AVSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
.ends tsel_dec
