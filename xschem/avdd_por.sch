v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -400 -400 0 0 {name=p1 lab=OK}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=AVDD}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=AVSS}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=DVDD}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=DVSS}
T {AVDD power-on flag. OK (DVDD level) is low while AVDD is absent and for\n10 to 25 us after it arrives; it holds the sequencer in reset meanwhile.\nNo static current once FLK has charged (power-down included).} -400 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 0 0 0 {name=MPU[7:0]
W=0.5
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
C {devices/lab_pin.sym} 60 -30 0 1 {name=lpua sig_type=std_logic lab=AVDD,FLU_[7:1]}
C {devices/lab_pin.sym} 20 0 0 0 {name=lpub sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 60 30 0 1 {name=lpuc sig_type=std_logic lab=FLU_[7:1],FLK}
C {devices/lab_pin.sym} 60 0 0 1 {name=lpud sig_type=std_logic lab=AVDD}
T {timer current: 8 x 0.5/20 in series, gates at AVSS,\n40..120 nA into FLK over the corners; none once FLK\nis at AVDD (W 0.42 has no valid ss bin at L 20)} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=MCT
W=10
L=10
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
C {devices/lab_pin.sym} 360 -30 0 1 {name=lcta sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=lctb sig_type=std_logic lab=FLK}
C {devices/lab_pin.sym} 360 30 0 1 {name=lctc sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 360 0 0 1 {name=lctd sig_type=std_logic lab=AVSS}
T {timer cap: gate of 100 um2, ~0.85 pF to AVSS,\nso FLK starts low as AVDD ramps} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=MDS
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
C {devices/lab_pin.sym} 660 -30 0 1 {name=ldsa sig_type=std_logic lab=FLK}
C {devices/lab_pin.sym} 620 0 0 0 {name=ldsb sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 660 30 0 1 {name=ldsc sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 660 0 0 1 {name=ldsd sig_type=std_logic lab=AVDD}
T {discharge: FLK follows a falling AVDD\nto within |Vtp|, so a dip restarts the timer} 660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 400 0 0 {name=MS1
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
C {devices/lab_pin.sym} 60 370 0 1 {name=ls1a sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 20 400 0 0 {name=ls1b sig_type=std_logic lab=FLK}
C {devices/lab_pin.sym} 60 430 0 1 {name=ls1c sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 60 400 0 1 {name=ls1d sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 340 400 0 0 {name=MS2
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
C {devices/lab_pin.sym} 360 370 0 1 {name=ls2a sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 320 400 0 0 {name=ls2b sig_type=std_logic lab=FLK}
C {devices/lab_pin.sym} 360 430 0 1 {name=ls2c sig_type=std_logic lab=STO}
C {devices/lab_pin.sym} 360 400 0 1 {name=ls2d sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 400 0 0 {name=MS3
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
C {devices/lab_pin.sym} 660 370 0 1 {name=ls3a sig_type=std_logic lab=STO}
C {devices/lab_pin.sym} 620 400 0 0 {name=ls3b sig_type=std_logic lab=FLK}
C {devices/lab_pin.sym} 660 430 0 1 {name=ls3c sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 660 400 0 1 {name=ls3d sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 940 400 0 0 {name=MS4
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
C {devices/lab_pin.sym} 960 370 0 1 {name=ls4a sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 920 400 0 0 {name=ls4b sig_type=std_logic lab=FLK}
C {devices/lab_pin.sym} 960 430 0 1 {name=ls4c sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 960 400 0 1 {name=ls4d sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 400 0 0 {name=MSFP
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
C {devices/lab_pin.sym} 1260 370 0 1 {name=lsfpa sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 1220 400 0 0 {name=lsfpb sig_type=std_logic lab=STO}
C {devices/lab_pin.sym} 1260 430 0 1 {name=lsfpc sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 1260 400 0 1 {name=lsfpd sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1540 400 0 0 {name=MSFN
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
C {devices/lab_pin.sym} 1560 370 0 1 {name=lsfna sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1520 400 0 0 {name=lsfnb sig_type=std_logic lab=STO}
C {devices/lab_pin.sym} 1560 430 0 1 {name=lsfnc sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1560 400 0 1 {name=lsfnd sig_type=std_logic lab=AVSS}
T {Schmitt trigger on FLK: one clean edge from a slow ramp,\nhysteresis against ripple on AVDD} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 800 0 0 {name=MOP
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
C {devices/lab_pin.sym} 60 770 0 1 {name=lopa sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 20 800 0 0 {name=lopb sig_type=std_logic lab=STO}
C {devices/lab_pin.sym} 60 830 0 1 {name=lopc sig_type=std_logic lab=OKA}
C {devices/lab_pin.sym} 60 800 0 1 {name=lopd sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 340 800 0 0 {name=MON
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
C {devices/lab_pin.sym} 360 770 0 1 {name=lona sig_type=std_logic lab=OKA}
C {devices/lab_pin.sym} 320 800 0 0 {name=lonb sig_type=std_logic lab=STO}
C {devices/lab_pin.sym} 360 830 0 1 {name=lonc sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 360 800 0 1 {name=lond sig_type=std_logic lab=AVSS}
T {AVDD-level flag OKA} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 800 0 0 {name=MKP
W=0.42
L=8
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
C {devices/lab_pin.sym} 660 770 0 1 {name=lkpa sig_type=std_logic lab=OKA}
C {devices/lab_pin.sym} 620 800 0 0 {name=lkpb sig_type=std_logic lab=OKB}
C {devices/lab_pin.sym} 660 830 0 1 {name=lkpc sig_type=std_logic lab=DVSS}
C {devices/lab_pin.sym} 660 800 0 1 {name=lkpd sig_type=std_logic lab=DVSS}
T {keeper on DVDD, L 8 so that MOP wins by a wide margin at\nAVDD 1.62 with DVDD 1.98: holds OKA low while AVDD is absent;\nMOP overrides it, then it turns off (no static current)} 660 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 800 0 0 {name=MIP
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
C {devices/lab_pin.sym} 1260 770 0 1 {name=lipa sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 1220 800 0 0 {name=lipb sig_type=std_logic lab=OKA}
C {devices/lab_pin.sym} 1260 830 0 1 {name=lipc sig_type=std_logic lab=OKB}
C {devices/lab_pin.sym} 1260 800 0 1 {name=lipd sig_type=std_logic lab=DVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1540 800 0 0 {name=MIN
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
C {devices/lab_pin.sym} 1560 770 0 1 {name=lina sig_type=std_logic lab=OKB}
C {devices/lab_pin.sym} 1520 800 0 0 {name=linb sig_type=std_logic lab=OKA}
C {devices/lab_pin.sym} 1560 830 0 1 {name=linc sig_type=std_logic lab=DVSS}
C {devices/lab_pin.sym} 1560 800 0 1 {name=lind sig_type=std_logic lab=DVSS}
C {sky130_fd_pr/pfet_01v8.sym} 1840 800 0 0 {name=MBP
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
C {devices/lab_pin.sym} 1860 770 0 1 {name=lbpa sig_type=std_logic lab=DVDD}
C {devices/lab_pin.sym} 1820 800 0 0 {name=lbpb sig_type=std_logic lab=OKB}
C {devices/lab_pin.sym} 1860 830 0 1 {name=lbpc sig_type=std_logic lab=OK}
C {devices/lab_pin.sym} 1860 800 0 1 {name=lbpd sig_type=std_logic lab=DVDD}
C {sky130_fd_pr/nfet_01v8.sym} 2140 800 0 0 {name=MBN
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
C {devices/lab_pin.sym} 2160 770 0 1 {name=lbna sig_type=std_logic lab=OK}
C {devices/lab_pin.sym} 2120 800 0 0 {name=lbnb sig_type=std_logic lab=OKB}
C {devices/lab_pin.sym} 2160 830 0 1 {name=lbnc sig_type=std_logic lab=DVSS}
C {devices/lab_pin.sym} 2160 800 0 1 {name=lbnd sig_type=std_logic lab=DVSS}
T {into DVDD: OKA reads on DVDD with the supplies\n0.36 V apart either way} 1260 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 2440 800 0 0 {name=CWOKA
m=1
value=10f}
C {devices/lab_pin.sym} 2440 770 0 1 {name=lcwa sig_type=std_logic lab=OKA}
C {devices/lab_pin.sym} 2440 830 0 1 {name=lcwb sig_type=std_logic lab=AVSS}
T {wire load estimate} 2460 840 0 0 0.2 0.2 {}
