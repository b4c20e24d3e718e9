v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {storc_bias: constant-gm bias (K = 4) with start-up} -40 -420 0 0 0.3 0.3 {}
T {MP3: mirror diode, L=2 for matching with MP4} 60 -40 0 0 0.2 0.2 {}
T {MP4: PMOS mirror, as MP3} 460 -40 0 0 0.2 0.2 {}
T {MN1: moderate inversion, tt/ss_cold current ratio 0.7 (0.63 at 4/2)} 460 260 0 0 0.2 0.2 {}
T {MN2: core NMOS, K = 4 times MN1 (16 fingers)} 60 260 0 0 0.2 0.2 {}
T {RS: res_high_po 1.41 x 10.6 sets 20 uA at tt (gm of MN1 = 1/RS)} 60 520 0 0 0.2 0.2 {}
T {MP5: IBOTA, one unit, 20 uA at tt} 860 -40 0 0 0.2 0.2 {}
T {MP6: VCMB branch, 25 uA at tt} 1260 -40 0 0 0.2 0.2 {}
T {MN6: CMFB sink replica, three 6/1 fingers at 8.3 uA, the density of the drawn OTA's CMFB sinks at tt} 1260 260 0 0 0.2 0.2 {}
T {MS1: weak start-up pull-up, about 1 uA always on} 860 560 0 0 0.2 0.2 {}
T {MS2: start-up sense, wide so it wins at ss_cold} 860 860 0 0 0.2 0.2 {}
T {MS3: start-up injector, pulls VPB down while X is high} 1260 860 0 0 0.2 0.2 {}
T {CW1: estimated wire, VCMB to the CMFB} 1660 -40 0 0 0.2 0.2 {}
T {CW2: estimated wire, IBOTA to the OTA} 1660 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP3
L=2
W=20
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} -20 0 0 1 {name=l3 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP4
L=2
W=20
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
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 30 0 0 {name=l6 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 380 0 0 1 {name=l7 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN1
L=2
W=40
nf=4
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
C {devices/lab_pin.sym} 420 270 0 0 {name=l9 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 420 330 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 300 0 1 {name=l11 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 420 300 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN2
L=2
W=160
nf=16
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
C {devices/lab_pin.sym} 20 270 0 0 {name=l13 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 20 330 0 0 {name=l14 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} -20 300 0 1 {name=l15 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 300 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 560 0 0 {name=RS
W=1.41
L=10.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 530 0 0 {name=l17 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 0 590 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 560 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP5
L=2
W=20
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
C {devices/lab_pin.sym} 820 -30 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 30 0 0 {name=l21 sig_type=std_logic lab=IBOTA}
C {devices/lab_pin.sym} 780 0 0 1 {name=l22 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 820 0 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP6
L=2
W=25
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
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l25 sig_type=std_logic lab=VCMB}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l26 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MN6
L=1
W=18
nf=3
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
C {devices/lab_pin.sym} 1220 270 0 0 {name=l28 sig_type=std_logic lab=VCMB}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 300 0 1 {name=l30 sig_type=std_logic lab=VCMB}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MS1
L=10
W=0.42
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
C {devices/lab_pin.sym} 820 570 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 630 0 0 {name=l33 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 780 600 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 600 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MS2
L=1
W=8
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
C {devices/lab_pin.sym} 820 870 0 0 {name=l36 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 820 930 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 900 0 1 {name=l38 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 820 900 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MS3
L=1
W=1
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
C {devices/lab_pin.sym} 1220 870 0 0 {name=l40 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 900 0 1 {name=l42 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {capa.sym} 1600 0 0 0 {name=CW1
m=1
value=10f}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l44 sig_type=std_logic lab=VCMB}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {capa.sym} 1600 300 0 0 {name=CW2
m=1
value=10f}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l46 sig_type=std_logic lab=IBOTA}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/opin.sym} -400 -300 0 0 {name=p1 lab=IBOTA}
C {devices/opin.sym} -400 -270 0 0 {name=p2 lab=VCMB}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=VSS}
