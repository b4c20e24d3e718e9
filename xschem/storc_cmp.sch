v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {storc_cmp: StrongARM latch comparator with a NAND SR latch} -40 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MIP
L=0.5
W=10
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} -20 0 0 1 {name=l3 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {MIP, MIN: input pair 10/0.5, nf=2, separate instances: it sets the offset (W=8 gave 3.19 mV sigma)} 90 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=MIN
L=0.5
W=10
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
C {devices/lab_pin.sym} 580 -30 0 0 {name=l5 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 580 30 0 0 {name=l6 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 540 0 0 1 {name=l7 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 580 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {MIN: as MIP} 650 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MT
L=0.15
W=4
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
C {devices/lab_pin.sym} 20 190 0 0 {name=l9 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 20 250 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 220 0 1 {name=l11 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 20 220 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {MT: tail switch 4/0.15: fast turn-on, wide so the pair sets the current} 90 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -220 0 0 {name=MNP
L=0.5
W=2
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
C {devices/lab_pin.sym} 20 -250 0 0 {name=l13 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 20 -190 0 0 {name=l14 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} -20 -220 0 1 {name=l15 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 20 -220 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {MNP, MNN: NMOS cross pair 2/0.5, separate instances: L=0.5 cuts its offset share to about 0.7 mV} 90 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -220 0 0 {name=MNN
L=0.5
W=2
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
C {devices/lab_pin.sym} 580 -250 0 0 {name=l17 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 580 -190 0 0 {name=l18 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 540 -220 0 1 {name=l19 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 580 -220 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {MNN: as MNP} 650 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -440 0 0 {name=MPP
L=0.3
W=2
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
C {devices/lab_pin.sym} 20 -410 0 0 {name=l21 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -440 0 1 {name=l23 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 20 -440 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {MPP, MPN: PMOS cross pair 2/0.3: turns on last (0.02 mV offset per 10 mV), so small} 90 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -440 0 0 {name=MPN
L=0.3
W=2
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
C {devices/lab_pin.sym} 580 -410 0 0 {name=l25 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 580 -470 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 -440 0 1 {name=l27 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 580 -440 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {MPN: as MPP} 650 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -440 0 0 {name=MRP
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -410 0 0 {name=l29 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 1140 -470 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 -440 0 1 {name=l31 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1140 -440 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {MRP, MRN, MRXP, MRXN: reset switches 1/0.15, small for little latch load} 1210 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -440 0 0 {name=MRN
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -410 0 0 {name=l33 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1700 -470 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 -440 0 1 {name=l35 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1700 -440 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {MRN: reset of ON} 1770 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -220 0 0 {name=MRXP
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -190 0 0 {name=l37 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1140 -250 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 -220 0 1 {name=l39 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1140 -220 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {MRXP: reset of XP, so no memory of the last decision} 1210 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -220 0 0 {name=MRXN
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -190 0 0 {name=l41 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1700 -250 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 -220 0 1 {name=l43 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1700 -220 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {MRXN: reset of XN} 1770 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -440 0 0 {name=MDPA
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 -410 0 0 {name=l45 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 2260 -470 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 -440 0 1 {name=l47 sig_type=std_logic lab=SRP}
C {devices/lab_pin.sym} 2260 -440 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {MDPA, MDPB, MDNA, MDNB: NAND for D from SRP and DB, W=1 L=0.15: a few fF of load} 2330 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -440 0 0 {name=MDPB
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -410 0 0 {name=l49 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 2820 -470 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2780 -440 0 1 {name=l51 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 2820 -440 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {MDPB: NAND D, second input} 2890 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -220 0 0 {name=MDNA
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 -250 0 0 {name=l53 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 2260 -190 0 0 {name=l54 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 2220 -220 0 1 {name=l55 sig_type=std_logic lab=SRP}
C {devices/lab_pin.sym} 2260 -220 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {MDNA: NAND D, series NMOS at the output} 2330 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -220 0 0 {name=MDNB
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -250 0 0 {name=l57 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 2820 -190 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2780 -220 0 1 {name=l59 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 2820 -220 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {MDNB: NAND D, series NMOS at VSS} 2890 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 0 0 0 {name=MBPA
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 30 0 0 {name=l61 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 2260 -30 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l63 sig_type=std_logic lab=SRN}
C {devices/lab_pin.sym} 2260 0 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {MBPA, MBPB, MBNA, MBNB: NAND for DB from SRN and D, same sizes} 2330 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MBPB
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l65 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2780 0 0 1 {name=l67 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {MBPB: NAND DB, second input} 2890 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 220 0 0 {name=MBNA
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 190 0 0 {name=l69 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 2260 250 0 0 {name=l70 sig_type=std_logic lab=NDB}
C {devices/lab_pin.sym} 2220 220 0 1 {name=l71 sig_type=std_logic lab=SRN}
C {devices/lab_pin.sym} 2260 220 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {MBNA: NAND DB, series NMOS at the output} 2330 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 220 0 0 {name=MBNB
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 190 0 0 {name=l73 sig_type=std_logic lab=NDB}
C {devices/lab_pin.sym} 2820 250 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2780 220 0 1 {name=l75 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 2820 220 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {MBNB: NAND DB, series NMOS at VSS} 2890 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3360 -440 0 0 {name=MI1PP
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3380 -410 0 0 {name=l77 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 3380 -470 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3340 -440 0 1 {name=l79 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 3380 -440 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {MI1PP, MI1PN: inverter on OP, PMOS W=1 NMOS W=0.5 L=0.15
keeps OP's load independent of the latch's state (the NANDs on OP moved the threshold by mV)} 3450 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 -220 0 0 {name=MI1PN
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 3380 -250 0 0 {name=l81 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 3380 -190 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3340 -220 0 1 {name=l83 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 3380 -220 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {MI1PN: its NMOS} 3450 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3920 -440 0 0 {name=MI2PP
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3940 -410 0 0 {name=l85 sig_type=std_logic lab=SRP}
C {devices/lab_pin.sym} 3940 -470 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3900 -440 0 1 {name=l87 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 3940 -440 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {MI2PP, MI2PN: SRP = OP buffered, same sizes} 4010 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3920 -220 0 0 {name=MI2PN
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 3940 -250 0 0 {name=l89 sig_type=std_logic lab=SRP}
C {devices/lab_pin.sym} 3940 -190 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3900 -220 0 1 {name=l91 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 3940 -220 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {MI2PN: its NMOS} 4010 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3360 0 0 0 {name=MI1NP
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3380 30 0 0 {name=l93 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 3380 -30 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3340 0 0 1 {name=l95 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {MI1NP, MI1NN: inverter on ON, as on OP} 3450 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 220 0 0 {name=MI1NN
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 3380 190 0 0 {name=l97 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 3380 250 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3340 220 0 1 {name=l99 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 3380 220 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {MI1NN: its NMOS} 3450 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3920 0 0 0 {name=MI2NP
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3940 30 0 0 {name=l101 sig_type=std_logic lab=SRN}
C {devices/lab_pin.sym} 3940 -30 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3900 0 0 1 {name=l103 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 3940 0 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {MI2NP, MI2NN: SRN = ON buffered} 4010 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3920 220 0 0 {name=MI2NN
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 3940 190 0 0 {name=l105 sig_type=std_logic lab=SRN}
C {devices/lab_pin.sym} 3940 250 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3900 220 0 1 {name=l107 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 3940 220 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {MI2NN: its NMOS} 4010 180 0 0 0.2 0.2 {}
C {devices/capa.sym} 1120 0 0 0 {name=CWXP
m=1
value=1f}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l109 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {CWXP, CWXN: estimated wire, 1 fF (removed once extracted)} 1160 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 0 0 0 {name=CWXN
m=1
value=1f}
C {devices/lab_pin.sym} 1680 -30 0 0 {name=l111 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1680 30 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {CWXN: estimated wire of XN} 1720 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 1120 220 0 0 {name=CWOP
m=1
value=2f}
C {devices/lab_pin.sym} 1120 190 0 0 {name=l113 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 1120 250 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {CWOP, CWON: estimated wire, 2 fF} 1160 200 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 220 0 0 {name=CWON
m=1
value=2f}
C {devices/lab_pin.sym} 1680 190 0 0 {name=l115 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1680 250 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {CWON: estimated wire of ON} 1720 200 0 0 0.2 0.2 {}
C {devices/capa.sym} 560 220 0 0 {name=CWT
m=1
value=1f}
C {devices/lab_pin.sym} 560 190 0 0 {name=l117 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 560 250 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {CWT: estimated wire of the tail, 1 fF} 600 200 0 0 0.2 0.2 {}
C {devices/capa.sym} 2240 440 0 0 {name=CWD
m=1
value=2f}
C {devices/lab_pin.sym} 2240 410 0 0 {name=l119 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 2240 470 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {CWD, CWDB: estimated wire inside the cell, 2 fF; the route is the bench's load} 2280 420 0 0 0.2 0.2 {}
C {devices/capa.sym} 2800 440 0 0 {name=CWDB
m=1
value=2f}
C {devices/lab_pin.sym} 2800 410 0 0 {name=l121 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 2800 470 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {CWDB: estimated wire of DB} 2840 420 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -370 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=CK}
C {devices/opin.sym} -400 -310 0 0 {name=p4 lab=D}
C {devices/opin.sym} -400 -280 0 0 {name=p5 lab=DB}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=VSS}
