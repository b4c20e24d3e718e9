v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {storc_cmfb: switched-capacitor common-mode feedback} -40 -420 0 0 0.3 0.3 {}
T {CCP: CC, 8 units; the loop sees CC/(CC+Cg), Cg about 0.7 pF} 60 -40 0 0 0.2 0.2 {}
T {CCN: CC, as CCP} 360 -40 0 0 0.2 0.2 {}
T {CSP: CS, 2 units, refresh step CS/(CS+CC) a cycle} 660 -40 0 0 0.2 0.2 {}
T {CSN: CS, as CSP} 960 -40 0 0 0.2 0.2 {}
T {CB1: estimated bottom plate, 1 fF a unit (the MIM model has none)} 60 260 0 0 0.2 0.2 {}
T {CB2: as CB1} 360 260 0 0 0.2 0.2 {}
T {CB3: as CB1} 660 260 0 0 0.2 0.2 {}
T {S1PN-S4NN: LVT NMOS, W=1: little charge injection, the refresh needs only kohms} 60 560 0 0 0.2 0.2 {}
T {S1PP-S4NP: LVT PMOS, W=2, least L of the LVT pfet} 60 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CCP model=cap_mim_m3_1 W=4 L=4 MF=8 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF mult=@MF m=@MF"}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=CMFB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CCN model=cap_mim_m3_1 W=4 L=4 MF=8 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF mult=@MF m=@MF"}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 sig_type=std_logic lab=CMFB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CSP model=cap_mim_m3_1 W=4 L=4 MF=2 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF mult=@MF m=@MF"}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l5 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 600 30 0 0 {name=l6 sig_type=std_logic lab=BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CSN model=cap_mim_m3_1 W=4 L=4 MF=2 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF mult=@MF m=@MF"}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l7 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 900 30 0 0 {name=l8 sig_type=std_logic lab=BN}
C {capa.sym} 0 300 0 0 {name=CB1
m=1
value=20f}
C {devices/lab_pin.sym} 0 270 0 0 {name=l9 sig_type=std_logic lab=CMFB}
C {devices/lab_pin.sym} 0 330 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {capa.sym} 300 300 0 0 {name=CB2
m=1
value=2f}
C {devices/lab_pin.sym} 300 270 0 0 {name=l11 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 300 330 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {capa.sym} 600 300 0 0 {name=CB3
m=1
value=2f}
C {devices/lab_pin.sym} 600 270 0 0 {name=l13 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 600 330 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=S1PN
L=0.15
W=1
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
C {devices/lab_pin.sym} 20 570 0 0 {name=l15 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 20 630 0 0 {name=l16 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -20 600 0 1 {name=l17 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 20 600 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 750 0 0 {name=S1PP
L=0.35
W=2
nf=1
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
C {devices/lab_pin.sym} 20 720 0 0 {name=l19 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 20 780 0 0 {name=l20 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} -20 750 0 1 {name=l21 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 20 750 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=S2PN
L=0.15
W=1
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
C {devices/lab_pin.sym} 420 570 0 0 {name=l23 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 420 630 0 0 {name=l24 sig_type=std_logic lab=CMFB}
C {devices/lab_pin.sym} 380 600 0 1 {name=l25 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 420 600 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 750 0 0 {name=S2PP
L=0.35
W=2
nf=1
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
C {devices/lab_pin.sym} 420 720 0 0 {name=l27 sig_type=std_logic lab=CMFB}
C {devices/lab_pin.sym} 420 780 0 0 {name=l28 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 380 750 0 1 {name=l29 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 420 750 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=S3PN
L=0.15
W=1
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
C {devices/lab_pin.sym} 820 570 0 0 {name=l31 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 820 630 0 0 {name=l32 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 780 600 0 1 {name=l33 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 820 600 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 750 0 0 {name=S3PP
L=0.35
W=2
nf=1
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
C {devices/lab_pin.sym} 820 720 0 0 {name=l35 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 820 780 0 0 {name=l36 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 780 750 0 1 {name=l37 sig_type=std_logic lab=PH2B}
C {devices/lab_pin.sym} 820 750 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=S4PN
L=0.15
W=1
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
C {devices/lab_pin.sym} 1220 570 0 0 {name=l39 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l40 sig_type=std_logic lab=VCMB}
C {devices/lab_pin.sym} 1180 600 0 1 {name=l41 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 750 0 0 {name=S4PP
L=0.35
W=2
nf=1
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
C {devices/lab_pin.sym} 1220 720 0 0 {name=l43 sig_type=std_logic lab=VCMB}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l44 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 1180 750 0 1 {name=l45 sig_type=std_logic lab=PH2B}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=S1NN
L=0.15
W=1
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
C {devices/lab_pin.sym} 20 970 0 0 {name=l47 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l48 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -20 1000 0 1 {name=l49 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1150 0 0 {name=S1NP
L=0.35
W=2
nf=1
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
C {devices/lab_pin.sym} 20 1120 0 0 {name=l51 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 20 1180 0 0 {name=l52 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} -20 1150 0 1 {name=l53 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1000 0 0 {name=S2NN
L=0.15
W=1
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
C {devices/lab_pin.sym} 420 970 0 0 {name=l55 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l56 sig_type=std_logic lab=CMFB}
C {devices/lab_pin.sym} 380 1000 0 1 {name=l57 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1150 0 0 {name=S2NP
L=0.35
W=2
nf=1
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
C {devices/lab_pin.sym} 420 1120 0 0 {name=l59 sig_type=std_logic lab=CMFB}
C {devices/lab_pin.sym} 420 1180 0 0 {name=l60 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 380 1150 0 1 {name=l61 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 420 1150 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1000 0 0 {name=S3NN
L=0.15
W=1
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
C {devices/lab_pin.sym} 820 970 0 0 {name=l63 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l64 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 780 1000 0 1 {name=l65 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1150 0 0 {name=S3NP
L=0.35
W=2
nf=1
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
C {devices/lab_pin.sym} 820 1120 0 0 {name=l67 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 820 1180 0 0 {name=l68 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 780 1150 0 1 {name=l69 sig_type=std_logic lab=PH2B}
C {devices/lab_pin.sym} 820 1150 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1000 0 0 {name=S4NN
L=0.15
W=1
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
C {devices/lab_pin.sym} 1220 970 0 0 {name=l71 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l72 sig_type=std_logic lab=VCMB}
C {devices/lab_pin.sym} 1180 1000 0 1 {name=l73 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1150 0 0 {name=S4NP
L=0.35
W=2
nf=1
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
C {devices/lab_pin.sym} 1220 1120 0 0 {name=l75 sig_type=std_logic lab=VCMB}
C {devices/lab_pin.sym} 1220 1180 0 0 {name=l76 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 1180 1150 0 1 {name=l77 sig_type=std_logic lab=PH2B}
C {devices/lab_pin.sym} 1220 1150 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=OUTP}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=OUTN}
C {devices/opin.sym} -400 -240 0 0 {name=p3 lab=CMFB}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=VCM}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=VCMB}
C {devices/ipin.sym} -400 -150 0 0 {name=p6 lab=PH1}
C {devices/ipin.sym} -400 -120 0 0 {name=p7 lab=PH1B}
C {devices/ipin.sym} -400 -90 0 0 {name=p8 lab=PH2}
C {devices/ipin.sym} -400 -60 0 0 {name=p9 lab=PH2B}
C {devices/iopin.sym} -400 -30 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -400 0 0 0 {name=p11 lab=VSS}
