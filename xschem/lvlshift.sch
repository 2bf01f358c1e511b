v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=A}
C {devices/opin.sym} -400 -360 0 0 {name=p2 lab=Y}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=YB}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=DVDD}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=DVSS}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=AVDD}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPI
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l100 sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l101 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 30 0 1 {name=l102 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 20 0 0 1 {name=l103 sig_type=std_logic lab=DVDD}
T {input inverter on DVDD} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNI
W=0.5
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l104 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 280 0 0 0 {name=l105 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 320 30 0 1 {name=l106 sig_type=std_logic lab=DVSS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l107 sig_type=std_logic lab=DVSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN1
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l108 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 580 0 0 0 {name=l109 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 620 30 0 1 {name=l110 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l111 sig_type=std_logic lab=AVSS}
T {strong pull-downs: flip at DVDD 1.62, AVDD 1.98} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MN2
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l112 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 880 0 0 0 {name=l113 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 920 30 0 1 {name=l114 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 920 0 0 1 {name=l115 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP1
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l116 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l117 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l118 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l119 sig_type=std_logic lab=AVDD}
T {weak latch} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MP2
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l120 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l121 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l122 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l123 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MN3
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l124 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l125 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l126 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l127 sig_type=std_logic lab=AVSS}
T {full latch: no floating state with DVDD off} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MN4
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l128 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l129 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l130 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l131 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MCP
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l132 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} -20 400 0 0 {name=l133 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 20 430 0 1 {name=l134 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 20 400 0 1 {name=l135 sig_type=std_logic lab=AVDD}
T {power-up bias: Y starts high} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MCN
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=l136 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 280 400 0 0 {name=l137 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 320 430 0 1 {name=l138 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 320 400 0 1 {name=l139 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MPY
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=l140 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 580 400 0 0 {name=l141 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 620 430 0 1 {name=l142 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 620 400 0 1 {name=l143 sig_type=std_logic lab=AVDD}
T {output buffers; L 0.5 for leakage} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MNY
W=0.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 1 {name=l144 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 880 400 0 0 {name=l145 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 920 430 0 1 {name=l146 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 920 400 0 1 {name=l147 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MPB
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l148 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l149 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l150 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l151 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MNB
W=0.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l152 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l153 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l154 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l155 sig_type=std_logic lab=AVSS}
C {devices/capa.sym} 4000 2000 0 0 {name=CWXP
m=1
value=5f}
C {devices/lab_pin.sym} 4000 1970 0 1 {name=lcw0a sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 4000 2030 0 1 {name=lcw0b sig_type=std_logic lab=AVSS}
T {wire load estimate} 3940 2050 0 0 0.3 0.3 {}
C {devices/capa.sym} 4300 2000 0 0 {name=CWXN
m=1
value=5f}
C {devices/lab_pin.sym} 4300 1970 0 1 {name=lcw1a sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 4300 2030 0 1 {name=lcw1b sig_type=std_logic lab=AVSS}
T {wire load estimate} 4240 2050 0 0 0.3 0.3 {}
C {devices/capa.sym} 4600 2000 0 0 {name=CWY
m=1
value=10f}
C {devices/lab_pin.sym} 4600 1970 0 1 {name=lcw2a sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 4600 2030 0 1 {name=lcw2b sig_type=std_logic lab=AVSS}
T {wire load estimate} 4540 2050 0 0 0.3 0.3 {}
