v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -600 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -200 -560 0 0 {name=p2 lab=CSAOUT}
C {devices/iopin.sym} -200 -520 0 0 {name=p3 lab=FOLD}
C {devices/ipin.sym} -200 -480 0 0 {name=p4 lab=VGG}
C {devices/iopin.sym} -200 -440 0 0 {name=p5 lab=SHIN}
C {devices/ipin.sym} -200 -400 0 0 {name=p6 lab=CFRST}
C {devices/iopin.sym} -200 -360 0 0 {name=p7 lab=AVSS}
C {devices/iopin.sym} -200 -320 0 0 {name=p8 lab=INJ}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=MIN
W=220
L=0.5
nf=22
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
C {devices/lab_pin.sym} 20 -330 0 1 {name=l8 sig_type=std_logic lab=FOLD}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l9 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l10 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l11 sig_type=std_logic lab=AVSS}
T {input device, 22 x 10 uA;
lvt: IN ~0.5 V keeps M1
saturated; VINREP replica} -60 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -300 0 0 {name=CF model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -330 0 1 {name=l12 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 400 -270 0 1 {name=l13 sig_type=std_logic lab=CSAOUT}
T {C_F 0.30 pF; top plate on IN,
m3 plate on driven CSAOUT} 340 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=SWF
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 720 -330 0 1 {name=l14 sig_type=std_logic lab=CSAOUT}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l15 sig_type=std_logic lab=SWM}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l16 sig_type=std_logic lab=CFRST}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l17 sig_type=std_logic lab=AVSS}
T {minimum size; CSAOUT side:
smaller pedestal at IN} 640 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/diode.sym} 880 -300 0 0 {name=D1
model=diode_pw2nd_05v5
area=0.2025
perim=1.8
spiceprefix=X
}
C {devices/lab_pin.sym} 880 -330 0 1 {name=l53 sig_type=std_logic lab=CFRST}
C {devices/lab_pin.sym} 880 -270 0 1 {name=l54 sig_type=std_logic lab=AVSS}
T {tie-down, SWF's gate: met2
ratio 671 > 400 without it;
kit's least, 0.45 x 0.45,
holds to ~1 mm of met2;
0.3 fF, 2 pA at 70 C} 845 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1050 -300 0 0 {name=RSW
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1050 -330 0 1 {name=l18 sig_type=std_logic lab=SWM}
C {devices/lab_pin.sym} 1050 -270 0 1 {name=l19 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1030 -300 0 0 {name=l20 sig_type=std_logic lab=AVSS}
T {1 Mohm: R_SW*C_F zero
well below crossover} 990 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 -300 0 0 {name=CINJ model=cap_mim_m3_1 W=4.16 L=4.16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1250 -330 0 1 {name=l55 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1250 -270 0 1 {name=l56 sig_type=std_logic lab=INJ}
T {C_INJ 37 fF at tt and about 3 fF
of its drawn edges to IN: 40 fF,
so a 1.25 V step on INJ gives 50 fC;
top plate on IN} 1190 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 50 0 0 {name=M1A
W=0.84
L=20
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
C {devices/lab_pin.sym} 20 20 0 1 {name=l21 sig_type=std_logic lab=CSAOUT}
C {devices/lab_pin.sym} 20 80 0 1 {name=l22 sig_type=std_logic lab=M1N}
C {devices/lab_pin.sym} -20 50 0 0 {name=l23 sig_type=std_logic lab=VGG}
C {devices/lab_pin.sym} 20 50 0 1 {name=l24 sig_type=std_logic lab=CSAOUT}
T {M1 reset unit, 0.1..30 nA;
L 40u as two 20u devices} -60 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M1B
W=0.84
L=20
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
C {devices/lab_pin.sym} 20 170 0 1 {name=l25 sig_type=std_logic lab=M1N}
C {devices/lab_pin.sym} 20 230 0 1 {name=l26 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} -20 200 0 0 {name=l27 sig_type=std_logic lab=VGG}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 sig_type=std_logic lab=CSAOUT}
C {sky130_fd_pr/pfet_01v8.sym} 400 50 0 0 {name=M2A[23:0]
W=0.84
L=20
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
C {devices/lab_pin.sym} 420 20 0 1 {name=l29 sig_type=std_logic lab=CSAOUT}
C {devices/lab_pin.sym} 420 80 0 1 {name=l30 sig_type=std_logic lab=M2N[23:0]}
C {devices/lab_pin.sym} 380 50 0 0 {name=l31 sig_type=std_logic lab=VGG}
C {devices/lab_pin.sym} 420 50 0 1 {name=l32 sig_type=std_logic lab=CSAOUT}
T {M2: 24 separate M1 units} 340 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M2B[23:0]
W=0.84
L=20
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
C {devices/lab_pin.sym} 420 170 0 1 {name=l33 sig_type=std_logic lab=M2N[23:0]}
C {devices/lab_pin.sym} 420 230 0 1 {name=l34 sig_type=std_logic lab=SHIN}
C {devices/lab_pin.sym} 380 200 0 0 {name=l35 sig_type=std_logic lab=VGG}
C {devices/lab_pin.sym} 420 200 0 1 {name=l36 sig_type=std_logic lab=CSAOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 125 0 0 {name=CO[23:0] model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 95 0 1 {name=l37 sig_type=std_logic lab=SHIN}
C {devices/lab_pin.sym} 800 155 0 1 {name=l38 sig_type=std_logic lab=CSAOUT}
T {C_O: 24 units = C_F} 740 175 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=MDA[23:0]
W=0.84
L=20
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
C {devices/lab_pin.sym} 20 420 0 1 {name=l39 sig_type=std_logic lab=CSAOUT}
C {devices/lab_pin.sym} 20 480 0 1 {name=l40 sig_type=std_logic lab=CSAOUT}
C {devices/lab_pin.sym} -20 450 0 0 {name=l41 sig_type=std_logic lab=CSAOUT}
C {devices/lab_pin.sym} 20 450 0 1 {name=l42 sig_type=std_logic lab=CSAOUT}
T {ring dummies, PMOS array;
well on CSAOUT as in layout} -60 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 450 0 0 {name=MDB[23:0]
W=0.84
L=20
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
C {devices/lab_pin.sym} 420 420 0 1 {name=l43 sig_type=std_logic lab=CSAOUT}
C {devices/lab_pin.sym} 420 480 0 1 {name=l44 sig_type=std_logic lab=CSAOUT}
C {devices/lab_pin.sym} 380 450 0 0 {name=l45 sig_type=std_logic lab=CSAOUT}
C {devices/lab_pin.sym} 420 450 0 1 {name=l46 sig_type=std_logic lab=CSAOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 450 0 0 {name=CD[22:0] model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 420 0 1 {name=l47 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 800 480 0 1 {name=l48 sig_type=std_logic lab=AVSS}
T {ring dummies, MIM array;
C_INJ has the 24th place} 740 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 750 0 0 {name=MDIN[1:0]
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
spiceprefix=X
}
C {devices/lab_pin.sym} 20 720 0 1 {name=l49 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 20 780 0 1 {name=l50 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} -20 750 0 0 {name=l51 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 20 750 0 1 {name=l52 sig_type=std_logic lab=AVSS}
T {end dummies of MIN,
one finger each side} -60 800 0 0 0.3 0.3 {}
