v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=IREF}
C {devices/opin.sym} -400 -360 0 0 {name=p2 lab=VINREP}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=VGG}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=IBCSA}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=IBTIA}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=IBINT}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=PD}
C {devices/ipin.sym} -400 -120 0 0 {name=p8 lab=PDB}
C {devices/iopin.sym} -400 -80 0 0 {name=p9 lab=AVDD}
C {devices/iopin.sym} -400 -40 0 0 {name=p10 lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0
W=4
L=4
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l100 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} -20 0 0 0 {name=l101 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 20 30 0 1 {name=l102 sig_type=std_logic lab=SN0}
C {devices/lab_pin.sym} 20 0 0 1 {name=l103 sig_type=std_logic lab=AVSS}
T {reference diode, 1 uA unit} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=RN0
W=0.35
L=186.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l104 sig_type=std_logic lab=SN0}
C {devices/lab_pin.sym} 300 30 0 0 {name=l105 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l106 sig_type=std_logic lab=AVSS}
T {174k, 0.17 V: degeneration for 1/f} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNC
W=80
L=4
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
C {devices/lab_pin.sym} 620 -30 0 1 {name=l107 sig_type=std_logic lab=DNC}
C {devices/lab_pin.sym} 580 0 0 0 {name=l108 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 620 30 0 1 {name=l109 sig_type=std_logic lab=SNC}
C {devices/lab_pin.sym} 620 0 0 1 {name=l110 sig_type=std_logic lab=AVSS}
T {20 units, 20 uA} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=RNC[1:0]
W=0.35
L=18.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l111 sig_type=std_logic lab=SNC}
C {devices/lab_pin.sym} 900 30 0 0 {name=l112 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 880 0 0 0 {name=l113 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNT
W=20
L=4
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
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l114 sig_type=std_logic lab=IBTIA}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l115 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l116 sig_type=std_logic lab=SNT}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l117 sig_type=std_logic lab=AVSS}
T {5 units, 5 uA} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=RNT
W=0.35
L=37.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l118 sig_type=std_logic lab=SNT}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l119 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l120 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MNI
W=20
L=4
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
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l121 sig_type=std_logic lab=IBINT}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l122 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l123 sig_type=std_logic lab=SNI}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l124 sig_type=std_logic lab=AVSS}
T {5 units, 5 uA} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 0 0 0 {name=RNI
W=0.35
L=37.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l125 sig_type=std_logic lab=SNI}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l126 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l127 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNF
W=16
L=4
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
C {devices/lab_pin.sym} 20 370 0 1 {name=l128 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} -20 400 0 0 {name=l129 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 20 430 0 1 {name=l130 sig_type=std_logic lab=SNF}
C {devices/lab_pin.sym} 20 400 0 1 {name=l131 sig_type=std_logic lab=AVSS}
T {4 units, 4 uA to PMOS diode} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 400 0 0 {name=RNF
W=0.35
L=46.8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 370 0 0 {name=l132 sig_type=std_logic lab=SNF}
C {devices/lab_pin.sym} 300 430 0 0 {name=l133 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 280 400 0 0 {name=l134 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MCN
W=40
L=15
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
C {devices/lab_pin.sym} 620 370 0 1 {name=l135 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 580 400 0 0 {name=l136 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 620 430 0 1 {name=l137 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 620 400 0 1 {name=l138 sig_type=std_logic lab=AVSS}
T {line cap ~5 pF} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MP0
W=32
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
C {devices/lab_pin.sym} 920 370 0 1 {name=l139 sig_type=std_logic lab=SP0}
C {devices/lab_pin.sym} 880 400 0 0 {name=l140 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 920 430 0 1 {name=l141 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 920 400 0 1 {name=l142 sig_type=std_logic lab=AVDD}
T {PMOS diode, 4 uA} 940 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 400 0 0 {name=RP0
W=0.35
L=11.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l143 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l144 sig_type=std_logic lab=SP0}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l145 sig_type=std_logic lab=AVSS}
T {0.05 V degeneration:
MNF saturated at ss_cold} 1240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=MPO
W=160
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
C {devices/lab_pin.sym} 1520 370 0 1 {name=l146 sig_type=std_logic lab=SPO}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l147 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l148 sig_type=std_logic lab=VINREP}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l149 sig_type=std_logic lab=AVDD}
T {VINREP source, 18 uA:
replica at the input density} 1540 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 400 0 0 {name=RPO
W=0.35
L=1.9
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 370 0 0 {name=l150 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1800 430 0 0 {name=l151 sig_type=std_logic lab=SPO}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l152 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 400 0 0 {name=MCP
W=40
L=15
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
C {devices/lab_pin.sym} 2120 370 0 1 {name=l153 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l154 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l155 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l156 sig_type=std_logic lab=AVDD}
T {gate cap to AVDD ~5 pF} 2140 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=RGG
W=0.35
L=19.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l157 sig_type=std_logic lab=VGG}
C {devices/lab_pin.sym} 0 830 0 0 {name=l158 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} -20 800 0 0 {name=l159 sig_type=std_logic lab=AVSS}
T {R_GG ~20k: VGG at AVSS} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MSH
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 1 {name=l160 sig_type=std_logic lab=REFIN}
C {devices/lab_pin.sym} 280 800 0 0 {name=l161 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 320 830 0 1 {name=l162 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 320 800 0 1 {name=l163 sig_type=std_logic lab=AVSS}
T {power-down: REFIN to AVSS, NMOS gates off} 340 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MGP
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
C {devices/lab_pin.sym} 620 770 0 1 {name=l164 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 580 800 0 0 {name=l165 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 620 830 0 1 {name=l166 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 620 800 0 1 {name=l167 sig_type=std_logic lab=AVDD}
T {power-down: PMOS gates off} 640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MVR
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 1 {name=l168 sig_type=std_logic lab=VINREP}
C {devices/lab_pin.sym} 880 800 0 0 {name=l169 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 920 830 0 1 {name=l170 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 920 800 0 1 {name=l171 sig_type=std_logic lab=AVSS}
T {power-down: VINREP to AVSS} 940 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 800 0 0 {name=MR[11:0]_0
W=10
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l172 sig_type=std_logic lab=VINREP}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l173 sig_type=std_logic lab=VINREP}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l174 sig_type=std_logic lab=R[11:0]_0}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l175 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 800 0 0 {name=MR[11:0]_1
W=10
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l176 sig_type=std_logic lab=R[11:0]_0}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l177 sig_type=std_logic lab=VINREP}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l178 sig_type=std_logic lab=R[11:0]_1}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l179 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 800 0 0 {name=MR[11:0]_2
W=10
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l180 sig_type=std_logic lab=R[11:0]_1}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l181 sig_type=std_logic lab=VINREP}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l182 sig_type=std_logic lab=R[11:0]_2}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l183 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 800 0 0 {name=MR[11:0]_3
W=10
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2120 770 0 1 {name=l184 sig_type=std_logic lab=R[11:0]_2}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l185 sig_type=std_logic lab=VINREP}
C {devices/lab_pin.sym} 2120 830 0 1 {name=l186 sig_type=std_logic lab=R[11:0]_3}
C {devices/lab_pin.sym} 2120 800 0 1 {name=l187 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 800 0 0 {name=MR[11:0]_4
W=10
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2420 770 0 1 {name=l188 sig_type=std_logic lab=R[11:0]_3}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l189 sig_type=std_logic lab=VINREP}
C {devices/lab_pin.sym} 2420 830 0 1 {name=l190 sig_type=std_logic lab=R[11:0]_4}
C {devices/lab_pin.sym} 2420 800 0 1 {name=l191 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 800 0 0 {name=MR[11:0]_5
W=10
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2720 770 0 1 {name=l192 sig_type=std_logic lab=R[11:0]_4}
C {devices/lab_pin.sym} 2680 800 0 0 {name=l193 sig_type=std_logic lab=VINREP}
C {devices/lab_pin.sym} 2720 830 0 1 {name=l194 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 2720 800 0 1 {name=l195 sig_type=std_logic lab=AVSS}
T {replica: 12 strings of 6 lvt input fingers, area for 1/f;
one bus-indexed instance per stage, one device per string} 1240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=RX
W=0.35
L=128.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=lrxa sig_type=std_logic lab=REFIN}
C {devices/lab_pin.sym} 0 1230 0 0 {name=lrxb sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} -20 1200 0 0 {name=lrxc sig_type=std_logic lab=AVSS}
T {120k: IREF pin 0.12 V above NG,
the cascode gate} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MKC
W=60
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
C {devices/lab_pin.sym} 320 1170 0 1 {name=lkca sig_type=std_logic lab=IBCSA}
C {devices/lab_pin.sym} 280 1200 0 0 {name=lkcb sig_type=std_logic lab=REFIN}
C {devices/lab_pin.sym} 320 1230 0 1 {name=lkcc sig_type=std_logic lab=DNC}
C {devices/lab_pin.sym} 320 1200 0 1 {name=lkcd sig_type=std_logic lab=AVSS}
T {IBCSA cascode: keeps the pin ripple
off the mirror line through MNC C_gd} 340 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MCI
W=80
L=15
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
C {devices/lab_pin.sym} 620 1170 0 1 {name=lcia sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 580 1200 0 0 {name=lcib sig_type=std_logic lab=IBINT}
C {devices/lab_pin.sym} 620 1230 0 1 {name=lcic sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 620 1200 0 1 {name=lcid sig_type=std_logic lab=AVDD}
T {IBINT to AVDD ~10 pF:
filters MNI noise} 640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=MCT
W=80
L=15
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
C {devices/lab_pin.sym} 920 1170 0 1 {name=lcta sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 880 1200 0 0 {name=lctb sig_type=std_logic lab=IBTIA}
C {devices/lab_pin.sym} 920 1230 0 1 {name=lctc sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 920 1200 0 1 {name=lctd sig_type=std_logic lab=AVDD}
T {IBTIA to AVDD ~10 pF} 940 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 4000 2000 0 0 {name=CWIREF
m=1
value=30f}
C {devices/lab_pin.sym} 4000 1970 0 1 {name=lcw0a sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 4000 2030 0 1 {name=lcw0b sig_type=std_logic lab=AVSS}
T {wire load estimate} 3940 2050 0 0 0.3 0.3 {}
C {devices/capa.sym} 4300 2000 0 0 {name=CWVR
m=1
value=30f}
C {devices/lab_pin.sym} 4300 1970 0 1 {name=lcw1a sig_type=std_logic lab=VINREP}
C {devices/lab_pin.sym} 4300 2030 0 1 {name=lcw1b sig_type=std_logic lab=AVSS}
T {wire load estimate} 4240 2050 0 0 0.3 0.3 {}
C {devices/capa.sym} 4600 2000 0 0 {name=CWPG
m=1
value=20f}
C {devices/lab_pin.sym} 4600 1970 0 1 {name=lcw2a sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 4600 2030 0 1 {name=lcw2b sig_type=std_logic lab=AVSS}
T {wire load estimate} 4540 2050 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=MSWN
W=2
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
C {devices/lab_pin.sym} 1520 1170 0 1 {name=lswna sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=lswnb sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=lswnc sig_type=std_logic lab=REFIN}
C {devices/lab_pin.sym} 1520 1200 0 1 {name=lswnd sig_type=std_logic lab=AVSS}
T {pin switch: opens IREF in power-down;
L 0.5 for low leakage at 70 C} 1540 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=MSWP
W=2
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
C {devices/lab_pin.sym} 1820 1170 0 1 {name=lswpa sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=lswpb sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=lswpc sig_type=std_logic lab=REFIN}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=lswpd sig_type=std_logic lab=AVDD}
T {PMOS half: the pin near 1 V at ss_cold} 1840 1240 0 0 0.2 0.2 {}
