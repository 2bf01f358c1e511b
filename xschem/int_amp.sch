v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=INM}
C {opin.sym} -400 -520 0 0 {name=p3 lab=OUT}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=IBOP}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=PD}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=PDB}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=AVDD}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MB
W=20
L=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -630 2 0 {name=l9 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 -570 2 0 {name=l10 sig_type=std_logic lab=IBOP}
C {lab_pin.sym} -20 -600 0 0 {name=l11 sig_type=std_logic lab=IBOP}
C {lab_pin.sym} 20 -600 2 0 {name=l12 sig_type=std_logic lab=AVDD}
T {bias diode, 5 uA, 2 units} 60 -590 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=MT
W=200
L=2
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -630 2 0 {name=l13 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 420 -570 2 0 {name=l14 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 -600 0 0 {name=l15 sig_type=std_logic lab=IBOP}
C {lab_pin.sym} 420 -600 2 0 {name=l16 sig_type=std_logic lab=AVDD}
T {tail 50 uA, 20 units} 460 -590 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=M6
W=180
L=2
nf=18
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -630 2 0 {name=l17 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 820 -570 2 0 {name=l18 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 780 -600 0 0 {name=l19 sig_type=std_logic lab=IBOP}
C {lab_pin.sym} 820 -600 2 0 {name=l20 sig_type=std_logic lab=AVDD}
T {2nd stage 44 uA, 18 units: at 50 fC OUT rises through 14.4 pF of Miller C,\nC3 and C_OUT; 14 units ran out of pull-up at ss, 0 C with low passives} 860 -590 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M1
W=480
L=2
nf=48
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -330 2 0 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -270 2 0 {name=l22 sig_type=std_logic lab=mir}
C {lab_pin.sym} -20 -300 0 0 {name=l23 sig_type=std_logic lab=INM}
C {lab_pin.sym} 20 -300 2 0 {name=l24 sig_type=std_logic lab=tail}
T {lvt: 1.0 V V_SG of pfet_01v8 leaves no tail room; W/L 240 for weak inversion, gm/Id ~17} 60 -290 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=M2
W=480
L=2
nf=48
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -330 2 0 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 -270 2 0 {name=l26 sig_type=std_logic lab=n1}
C {lab_pin.sym} 380 -300 0 0 {name=l27 sig_type=std_logic lab=INP}
C {lab_pin.sym} 420 -300 2 0 {name=l28 sig_type=std_logic lab=tail}
T {body on tail: a body on AVDD couples the supply into n1 through the well (ripple x5)} 460 -290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M3
W=200
L=3
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -30 2 0 {name=l29 sig_type=std_logic lab=mir}
C {lab_pin.sym} 20 30 2 0 {name=l30 sig_type=std_logic lab=s3}
C {lab_pin.sym} -20 0 0 0 {name=l31 sig_type=std_logic lab=mir}
C {lab_pin.sym} 20 0 2 0 {name=l32 sig_type=std_logic lab=AVSS}
T {mirror, lvt and degenerated: V(mir) ~ V_GS(M5), and 125 mV over RS for low noise} 60 10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M4
W=200
L=3
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -30 2 0 {name=l33 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 30 2 0 {name=l34 sig_type=std_logic lab=s4}
C {lab_pin.sym} 380 0 0 0 {name=l35 sig_type=std_logic lab=mir}
C {lab_pin.sym} 420 0 2 0 {name=l36 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 250 0 0 {name=RS3
L=20
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 220 2 0 {name=l37 sig_type=std_logic lab=s3}
C {lab_pin.sym} 0 280 2 0 {name=l38 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} -20 250 0 0 {name=l39 sig_type=std_logic lab=AVSS}
T {5 kohm, 125 mV} 30 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 250 0 0 {name=RS4
L=20
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 220 2 0 {name=l40 sig_type=std_logic lab=s4}
C {lab_pin.sym} 400 280 2 0 {name=l41 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 380 250 0 0 {name=l42 sig_type=std_logic lab=AVSS}
T {5 kohm} 430 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M5
W=110
L=1
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -30 2 0 {name=l43 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 820 30 2 0 {name=l44 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 780 0 0 0 {name=l45 sig_type=std_logic lab=n1}
C {lab_pin.sym} 820 0 2 0 {name=l46 sig_type=std_logic lab=AVSS}
T {44 uA} 860 10 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -300 0 0 {name=RZ
L=3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 -330 2 0 {name=l47 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1200 -270 2 0 {name=l48 sig_type=std_logic lab=cz}
C {lab_pin.sym} 1180 -300 0 0 {name=l49 sig_type=std_logic lab=AVSS}
T {nulling R, 3.9 kohm, ~2/gm5} 1230 -290 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CC[7:0] model=cap_mim_m3_1 W=29.85 L=29.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 2 0 {name=l50 sig_type=std_logic lab=cz}
C {lab_pin.sym} 1200 30 2 0 {name=l51 sig_type=std_logic lab=OUT}
T {Miller C, 8 x 1.8 pF. The slow loop loses more gain where tau is short (ff_hot) than where it is long (ss_cold), which narrows the gain spread that C_F2's tolerance sets.} 1230 10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -600 0 0 {name=MPD1
W=1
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
spiceprefix=X
}
C {lab_pin.sym} 1620 -630 2 0 {name=l52 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1620 -570 2 0 {name=l53 sig_type=std_logic lab=IBOP}
C {lab_pin.sym} 1580 -600 0 0 {name=l54 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1620 -600 2 0 {name=l55 sig_type=std_logic lab=AVDD}
T {PD: bias line to AVDD} 1660 -590 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -300 0 0 {name=MPD2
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
spiceprefix=X
}
C {lab_pin.sym} 1620 -330 2 0 {name=l56 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1620 -270 2 0 {name=l57 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1580 -300 0 0 {name=l58 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1620 -300 2 0 {name=l59 sig_type=std_logic lab=AVSS}
T {PD: OUT clamp} 1660 -290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MPD3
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
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 2 0 {name=l60 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1620 30 2 0 {name=l61 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1580 0 0 0 {name=l62 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1620 0 2 0 {name=l63 sig_type=std_logic lab=AVSS}
T {PD: 2nd stage gate off} 1660 10 0 0 0.25 0.25 {}
C {devices/capa.sym} 4000 2000 0 0 {name=CWN1
m=1
value=20f}
C {devices/lab_pin.sym} 4000 1970 0 1 {name=lcw0a sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 4000 2030 0 1 {name=lcw0b sig_type=std_logic lab=AVSS}
T {wire load estimate} 3940 2050 0 0 0.3 0.3 {}
C {devices/capa.sym} 4300 2000 0 0 {name=CWOUT
m=1
value=30f}
C {devices/lab_pin.sym} 4300 1970 0 1 {name=lcw1a sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 4300 2030 0 1 {name=lcw1b sig_type=std_logic lab=AVSS}
T {wire load estimate} 4240 2050 0 0 0.3 0.3 {}
C {devices/capa.sym} 4600 2000 0 0 {name=CWINM
m=1
value=20f}
C {devices/lab_pin.sym} 4600 1970 0 1 {name=lcw2a sig_type=std_logic lab=INM}
C {devices/lab_pin.sym} 4600 2030 0 1 {name=lcw2b sig_type=std_logic lab=AVSS}
T {wire load estimate} 4540 2050 0 0 0.3 0.3 {}
