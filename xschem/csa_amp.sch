v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -700 0 0 {name=p1 lab=FOLD}
C {devices/opin.sym} -200 -660 0 0 {name=p2 lab=CSAOUT}
C {devices/iopin.sym} -200 -620 0 0 {name=p3 lab=IBCSA}
C {devices/ipin.sym} -200 -580 0 0 {name=p4 lab=PD}
C {devices/ipin.sym} -200 -540 0 0 {name=p5 lab=PDB}
C {devices/ipin.sym} -200 -420 0 0 {name=p8 lab=CFRST}
C {devices/ipin.sym} -200 -380 0 0 {name=p9 lab=CFRSTB}
C {devices/iopin.sym} -200 -500 0 0 {name=p6 lab=AVDD}
C {devices/iopin.sym} -200 -460 0 0 {name=p7 lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -350 0 0 {name=MPB
W=80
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
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -380 0 1 {name=l8 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l9 sig_type=std_logic lab=PBX}
C {devices/lab_pin.sym} -20 -350 0 0 {name=l10 sig_type=std_logic lab=IBCSA}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l11 sig_type=std_logic lab=AVDD}
T {IBCSA input, 20 uA: a 12:1 mirror; FG's filter keeps the diode's noise out of the fold} -60 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 350 -350 0 0 {name=MPF
W=960
L=2
nf=48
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
C {devices/lab_pin.sym} 370 -380 0 1 {name=l12 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 370 -320 0 1 {name=l13 sig_type=std_logic lab=FX}
C {devices/lab_pin.sym} 330 -350 0 0 {name=l14 sig_type=std_logic lab=FG}
C {devices/lab_pin.sym} 370 -350 0 1 {name=l15 sig_type=std_logic lab=AVDD}
T {fold source 12 x 20 uA;
L 2u; wide: V_SD,sat ~0.12 V} 290 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MPBC
W=160
L=1
nf=16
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
C {devices/lab_pin.sym} 20 -180 0 1 {name=l16 sig_type=std_logic lab=PBX}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l17 sig_type=std_logic lab=IBCSA}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l18 sig_type=std_logic lab=VBPCF}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l19 sig_type=std_logic lab=AVDD}
T {V_SD of MPB = V_SD of MPF} -60 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -350 0 0 {name=CBP model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -380 0 1 {name=l20 sig_type=std_logic lab=IBCSA}
C {devices/lab_pin.sym} 700 -320 0 1 {name=l21 sig_type=std_logic lab=AVDD}
T {gate follows AVDD ripple} 640 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1050 -350 0 0 {name=MPC
W=160
L=1
nf=16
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
C {devices/lab_pin.sym} 1070 -380 0 1 {name=l22 sig_type=std_logic lab=FX}
C {devices/lab_pin.sym} 1070 -320 0 1 {name=l23 sig_type=std_logic lab=CSAOUT}
C {devices/lab_pin.sym} 1030 -350 0 0 {name=l24 sig_type=std_logic lab=VBPCF}
C {devices/lab_pin.sym} 1070 -350 0 1 {name=l25 sig_type=std_logic lab=AVDD}
T {fold cascode, 20 uA;
wide, L 1u: swing and gain} 990 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 -100 0 0 {name=MNC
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 370 -130 0 1 {name=l26 sig_type=std_logic lab=FX}
C {devices/lab_pin.sym} 370 -70 0 1 {name=l27 sig_type=std_logic lab=FOLD}
C {devices/lab_pin.sym} 330 -100 0 0 {name=l28 sig_type=std_logic lab=VBNCF}
C {devices/lab_pin.sym} 370 -100 0 1 {name=l29 sig_type=std_logic lab=AVSS}
T {input cascode: MIN drain
held against AVDD ripple} 290 -50 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -100 0 0 {name=MN2
W=16
L=0.5
nf=2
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
C {devices/lab_pin.sym} 1070 -130 0 1 {name=l30 sig_type=std_logic lab=CSAOUT}
C {devices/lab_pin.sym} 1070 -70 0 1 {name=l31 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 1030 -100 0 0 {name=l32 sig_type=std_logic lab=VBNCF}
C {devices/lab_pin.sym} 1070 -100 0 1 {name=l33 sig_type=std_logic lab=AVSS}
T {sink cascode, 20 uA} 990 -50 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 100 0 0 {name=MN1
W=32
L=2
nf=8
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
C {devices/lab_pin.sym} 1070 70 0 1 {name=l34 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 1070 130 0 1 {name=l35 sig_type=std_logic lab=SN1}
C {devices/lab_pin.sym} 1030 100 0 0 {name=l36 sig_type=std_logic lab=VBNF}
C {devices/lab_pin.sym} 1070 100 0 1 {name=l37 sig_type=std_logic lab=AVSS}
T {output sink, 8 units;
0.15 V degeneration} 990 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MPL1
W=10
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
spiceprefix=X
}
C {devices/lab_pin.sym} 20 220 0 1 {name=l38 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 20 280 0 1 {name=l39 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -20 250 0 0 {name=l40 sig_type=std_logic lab=FG}
C {devices/lab_pin.sym} 20 250 0 1 {name=l41 sig_type=std_logic lab=AVDD}
T {2.5 uA leg} -60 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MNB
W=4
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
spiceprefix=X
}
C {devices/lab_pin.sym} 20 420 0 1 {name=l42 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 480 0 1 {name=l43 sig_type=std_logic lab=SNB}
C {devices/lab_pin.sym} -20 450 0 0 {name=l44 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 450 0 1 {name=l45 sig_type=std_logic lab=AVSS}
T {sink unit, diode;
degeneration 8 x RS1} -60 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 350 250 0 0 {name=MPL2
W=15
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
spiceprefix=X
}
C {devices/lab_pin.sym} 370 220 0 1 {name=l46 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 370 280 0 1 {name=l47 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 330 250 0 0 {name=l48 sig_type=std_logic lab=FG}
C {devices/lab_pin.sym} 370 250 0 1 {name=l49 sig_type=std_logic lab=AVDD}
T {4 uA leg: lower VBNC impedance} 290 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 450 0 0 {name=MNR
W=12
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
spiceprefix=X
}
C {devices/lab_pin.sym} 370 420 0 1 {name=l50 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 370 480 0 1 {name=l51 sig_type=std_logic lab=RNS}
C {devices/lab_pin.sym} 330 450 0 0 {name=l52 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 370 450 0 1 {name=l53 sig_type=std_logic lab=AVSS}
T {MN2 replica, about 1/6;
L 2 for 1/f} 290 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 370 630 0 0 {name=RN
L=119
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 370 600 0 1 {name=l54 sig_type=std_logic lab=RNS}
C {devices/lab_pin.sym} 370 660 0 1 {name=l55 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 350 630 0 0 {name=l56 sig_type=std_logic lab=AVSS}
T {V_DS of MIN ~0.45 V:
less g_ds, so less cascode-gate noise} 310 680 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 220 0 0 {name=RP
L=60
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 190 0 1 {name=l57 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 720 250 0 1 {name=l58 sig_type=std_logic lab=RPS}
C {devices/lab_pin.sym} 700 220 0 0 {name=l59 sig_type=std_logic lab=AVSS}
T {V_SD of MPF ~0.16 V} 660 270 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 400 0 0 {name=MPR
W=20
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
C {devices/lab_pin.sym} 720 370 0 1 {name=l60 sig_type=std_logic lab=RPS}
C {devices/lab_pin.sym} 720 430 0 1 {name=l61 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 680 400 0 0 {name=l62 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 720 400 0 1 {name=l63 sig_type=std_logic lab=AVDD}
T {MPC replica, 1/8} 640 450 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=MNL3
W=4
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
spiceprefix=X
}
C {devices/lab_pin.sym} 720 570 0 1 {name=l64 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 720 630 0 1 {name=l65 sig_type=std_logic lab=SNL3}
C {devices/lab_pin.sym} 680 600 0 0 {name=l66 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 720 600 0 1 {name=l67 sig_type=std_logic lab=AVSS}
T {2.5 uA leg} 640 650 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 220 0 0 {name=CBPC model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1050 190 0 1 {name=l68 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1050 250 0 1 {name=l69 sig_type=std_logic lab=AVDD}
T {VBPC to AVDD:
no CSAOUT kick} 990 270 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 630 0 0 {name=CBNC model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1050 600 0 1 {name=l70 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1050 660 0 1 {name=l71 sig_type=std_logic lab=AVSS}
T {VBNC to AVSS} 990 680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MPD1
W=1
L=0.15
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
C {devices/lab_pin.sym} 20 870 0 1 {name=l72 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 20 930 0 1 {name=l73 sig_type=std_logic lab=IBCSA}
C {devices/lab_pin.sym} -20 900 0 0 {name=l74 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 20 900 0 1 {name=l75 sig_type=std_logic lab=AVDD}
T {PD: PMOS gates to AVDD} -60 950 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 350 900 0 0 {name=MPD2
W=1
L=0.15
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
C {devices/lab_pin.sym} 370 870 0 1 {name=l76 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 370 930 0 1 {name=l77 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 330 900 0 0 {name=l78 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 370 900 0 1 {name=l79 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 900 0 0 {name=MND1
W=1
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
C {devices/lab_pin.sym} 720 870 0 1 {name=l80 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 720 930 0 1 {name=l81 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 680 900 0 0 {name=l82 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 720 900 0 1 {name=l83 sig_type=std_logic lab=AVSS}
T {PD: NMOS gates to AVSS} 640 950 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 900 0 0 {name=MND2
W=1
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
C {devices/lab_pin.sym} 1070 870 0 1 {name=l84 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1070 930 0 1 {name=l85 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 1030 900 0 0 {name=l86 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1070 900 0 1 {name=l87 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 900 0 0 {name=MNCL
W=1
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
C {devices/lab_pin.sym} 1420 870 0 1 {name=l88 sig_type=std_logic lab=CSAOUT}
C {devices/lab_pin.sym} 1420 930 0 1 {name=l89 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l90 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1420 900 0 1 {name=l91 sig_type=std_logic lab=AVSS}
T {PD: CSAOUT clamp} 1340 950 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 100 0 0 {name=RS1
L=5.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 70 0 1 {name=lrs1a sig_type=std_logic lab=SN1}
C {devices/lab_pin.sym} 1400 130 0 1 {name=lrs1b sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 1380 100 0 0 {name=lrs1c sig_type=std_logic lab=AVSS}
T {MN1 degeneration, 5.8k:
its noise and VBN noise
reach CSAOUT 3 x weaker} 1440 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 450 0 0 {name=RSB
L=54.9
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 420 0 1 {name=lrsba sig_type=std_logic lab=SNB}
C {devices/lab_pin.sym} 1400 480 0 1 {name=lrsbb sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 1380 450 0 0 {name=lrsbc sig_type=std_logic lab=AVSS}
T {MNB degeneration, 52k} 1440 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1750 600 0 0 {name=RSL3
L=54.9
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1750 570 0 1 {name=lrsl3a sig_type=std_logic lab=SNL3}
C {devices/lab_pin.sym} 1750 630 0 1 {name=lrsl3b sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 1730 600 0 0 {name=lrsl3c sig_type=std_logic lab=AVSS}
T {MNL3 degeneration, 52k} 1790 650 0 0 0.3 0.3 {}
C {devices/capa.sym} 4000 2000 0 0 {name=CWFX
m=1
value=50f}
C {devices/lab_pin.sym} 4000 1970 0 1 {name=lcw0a sig_type=std_logic lab=FX}
C {devices/lab_pin.sym} 4000 2030 0 1 {name=lcw0b sig_type=std_logic lab=AVSS}
T {wire load estimate} 3940 2050 0 0 0.3 0.3 {}
C {devices/capa.sym} 4300 2000 0 0 {name=CWIB
m=1
value=30f}
C {devices/lab_pin.sym} 4300 1970 0 1 {name=lcw1a sig_type=std_logic lab=IBCSA}
C {devices/lab_pin.sym} 4300 2030 0 1 {name=lcw1b sig_type=std_logic lab=AVSS}
T {wire load estimate} 4240 2050 0 0 0.3 0.3 {}
T {BIAS FILTERS
Each bias line settles through its bypass while CFRST holds the reset
switch closed, then runs behind its RC filter.} 0 1150 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1300 0 0 {name=RFG[19:0]
L=200
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1270 0 1 {name=lrfga sig_type=std_logic lab=FG,FG_[19:1]}
C {devices/lab_pin.sym} 0 1330 0 1 {name=lrfgb sig_type=std_logic lab=FG_[19:1],IBCSA}
C {devices/lab_pin.sym} -20 1300 0 0 {name=lrfgc sig_type=std_logic lab=AVSS}
T {R_FG 20 x 199k, 4 Mohm: its noise
under MPF's with 40 pF} 40 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 350 1300 0 0 {name=MCFG[11:0]
W=20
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
spiceprefix=X}
C {devices/lab_pin.sym} 370 1270 0 1 {name=lcfga sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 330 1300 0 0 {name=lcfgb sig_type=std_logic lab=FG}
C {devices/lab_pin.sym} 370 1330 0 1 {name=lcfgc sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 370 1300 0 1 {name=lcfgd sig_type=std_logic lab=AVDD}
T {C_FG 12 x 3.4 pF to AVDD:
tau 160 us, V_SG quiet under ripple} 390 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1300 0 0 {name=MBFGN
W=4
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
spiceprefix=X}
C {devices/lab_pin.sym} 720 1270 0 1 {name=lbfgna sig_type=std_logic lab=IBCSA}
C {devices/lab_pin.sym} 680 1300 0 0 {name=lbfgnb sig_type=std_logic lab=CFRST}
C {devices/lab_pin.sym} 720 1330 0 1 {name=lbfgnc sig_type=std_logic lab=FG}
C {devices/lab_pin.sym} 720 1300 0 1 {name=lbfgnd sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1300 0 0 {name=MBFGP
W=4
L=0.15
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
C {devices/lab_pin.sym} 1020 1270 0 1 {name=lbfgpa sig_type=std_logic lab=FG}
C {devices/lab_pin.sym} 980 1300 0 0 {name=lbfgpb sig_type=std_logic lab=CFRSTB}
C {devices/lab_pin.sym} 1020 1330 0 1 {name=lbfgpc sig_type=std_logic lab=IBCSA}
C {devices/lab_pin.sym} 1020 1300 0 1 {name=lbfgpd sig_type=std_logic lab=AVDD}
T {bypass, closed while CFRST is high; W 4 L 0.15: on at ss_cold with the line near mid-supply} 1040 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1600 0 0 {name=RPCF[9:0]
L=200
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1570 0 1 {name=lrpca sig_type=std_logic lab=VBPCF,VBPCF_[9:1]}
C {devices/lab_pin.sym} 0 1630 0 1 {name=lrpcb sig_type=std_logic lab=VBPCF_[9:1],VBPC}
C {devices/lab_pin.sym} -20 1600 0 0 {name=lrpcc sig_type=std_logic lab=AVSS}
T {2 Mohm} 40 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 350 1600 0 0 {name=MCPCF[2:0]
W=20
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
spiceprefix=X}
C {devices/lab_pin.sym} 370 1570 0 1 {name=lcpca sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 330 1600 0 0 {name=lcpcb sig_type=std_logic lab=VBPCF}
C {devices/lab_pin.sym} 370 1630 0 1 {name=lcpcc sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 370 1600 0 1 {name=lcpcd sig_type=std_logic lab=AVDD}
T {10 pF to AVDD} 390 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1600 0 0 {name=MBPCN
W=4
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
spiceprefix=X}
C {devices/lab_pin.sym} 720 1570 0 1 {name=lbpcna sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 680 1600 0 0 {name=lbpcnb sig_type=std_logic lab=CFRST}
C {devices/lab_pin.sym} 720 1630 0 1 {name=lbpcnc sig_type=std_logic lab=VBPCF}
C {devices/lab_pin.sym} 720 1600 0 1 {name=lbpcnd sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1600 0 0 {name=MBPCP
W=4
L=0.15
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
C {devices/lab_pin.sym} 1020 1570 0 1 {name=lbpcpa sig_type=std_logic lab=VBPCF}
C {devices/lab_pin.sym} 980 1600 0 0 {name=lbpcpb sig_type=std_logic lab=CFRSTB}
C {devices/lab_pin.sym} 1020 1630 0 1 {name=lbpcpc sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1020 1600 0 1 {name=lbpcpd sig_type=std_logic lab=AVDD}
T {bypass, closed while CFRST is high; W 4 L 0.15: on at ss_cold with the line near mid-supply} 1040 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1900 0 0 {name=RNCF[9:0]
L=200
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1870 0 1 {name=lrnca sig_type=std_logic lab=VBNCF,VBNCF_[9:1]}
C {devices/lab_pin.sym} 0 1930 0 1 {name=lrncb sig_type=std_logic lab=VBNCF_[9:1],VBNC}
C {devices/lab_pin.sym} -20 1900 0 0 {name=lrncc sig_type=std_logic lab=AVSS}
T {2 Mohm} 40 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 1900 0 0 {name=MCNCF[2:0]
W=20
L=20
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
C {devices/lab_pin.sym} 370 1870 0 1 {name=lcnca sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 330 1900 0 0 {name=lcncb sig_type=std_logic lab=VBNCF}
C {devices/lab_pin.sym} 370 1930 0 1 {name=lcncc sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 370 1900 0 1 {name=lcncd sig_type=std_logic lab=AVSS}
T {10 pF to AVSS} 390 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1900 0 0 {name=MBNCN
W=4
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
spiceprefix=X}
C {devices/lab_pin.sym} 720 1870 0 1 {name=lbncna sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 680 1900 0 0 {name=lbncnb sig_type=std_logic lab=CFRST}
C {devices/lab_pin.sym} 720 1930 0 1 {name=lbncnc sig_type=std_logic lab=VBNCF}
C {devices/lab_pin.sym} 720 1900 0 1 {name=lbncnd sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1900 0 0 {name=MBNCP
W=4
L=0.15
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
C {devices/lab_pin.sym} 1020 1870 0 1 {name=lbncpa sig_type=std_logic lab=VBNCF}
C {devices/lab_pin.sym} 980 1900 0 0 {name=lbncpb sig_type=std_logic lab=CFRSTB}
C {devices/lab_pin.sym} 1020 1930 0 1 {name=lbncpc sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1020 1900 0 1 {name=lbncpd sig_type=std_logic lab=AVDD}
T {bypass, closed while CFRST is high; W 4 L 0.15: on at ss_cold with the line near mid-supply} 1040 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2200 0 0 {name=RNF[9:0]
L=200
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 2170 0 1 {name=lrnfa sig_type=std_logic lab=VBNF,VBNF_[9:1]}
C {devices/lab_pin.sym} 0 2230 0 1 {name=lrnfb sig_type=std_logic lab=VBNF_[9:1],VBN}
C {devices/lab_pin.sym} -20 2200 0 0 {name=lrnfc sig_type=std_logic lab=AVSS}
T {2 Mohm} 40 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 2200 0 0 {name=MCNF[2:0]
W=20
L=20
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
C {devices/lab_pin.sym} 370 2170 0 1 {name=lcnfa sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 330 2200 0 0 {name=lcnfb sig_type=std_logic lab=VBNF}
C {devices/lab_pin.sym} 370 2230 0 1 {name=lcnfc sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 370 2200 0 1 {name=lcnfd sig_type=std_logic lab=AVSS}
T {10 pF to AVSS} 390 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2200 0 0 {name=MBNN
W=4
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
spiceprefix=X}
C {devices/lab_pin.sym} 720 2170 0 1 {name=lbnna sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 680 2200 0 0 {name=lbnnb sig_type=std_logic lab=CFRST}
C {devices/lab_pin.sym} 720 2230 0 1 {name=lbnnc sig_type=std_logic lab=VBNF}
C {devices/lab_pin.sym} 720 2200 0 1 {name=lbnnd sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2200 0 0 {name=MBNP
W=4
L=0.15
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
C {devices/lab_pin.sym} 1020 2170 0 1 {name=lbnpa sig_type=std_logic lab=VBNF}
C {devices/lab_pin.sym} 980 2200 0 0 {name=lbnpb sig_type=std_logic lab=CFRSTB}
C {devices/lab_pin.sym} 1020 2230 0 1 {name=lbnpc sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1020 2200 0 1 {name=lbnpd sig_type=std_logic lab=AVDD}
T {bypass, closed while CFRST is high; W 4 L 0.15: on at ss_cold with the line near mid-supply} 1040 2240 0 0 0.2 0.2 {}
