v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {storc_ota: NMOS-input folded cascode, fully differential; the INP device folds into OUTN} -40 -420 0 0 0.3 0.3 {}
T {MB0: unit diode, 2 fingers 6/1 at 10 uA each; MT, MB1, MB3 share its density} 60 -40 0 0 0.2 0.2 {}
T {MB1: 20 uA into the PMOS diode MB2} 60 160 0 0 0.2 0.2 {}
T {MB2: PMOS unit diode, 2 fingers 30/3: L=3 for low top-source gm (noise), Vdsat near 0.17 V} 60 360 0 0 0.2 0.2 {}
T {MA1: triode PMOS 14/4 on VCP: top sources' Vsd about 0.1 V over their Vdsat} 60 580 0 0 0.2 0.2 {}
T {MB4: replica of cascode MP3 at its density: VCP = YP - Vsg, with its body effect} 60 780 0 0 0.2 0.2 {}
T {MB3: one unit finger, 10 uA for VCP} 60 980 0 0 0.2 0.2 {}
T {MB5: one PMOS unit finger, 10 uA for VCN} 60 1180 0 0 0.2 0.2 {}
T {MB7: one PMOS unit finger, 10 uA into MB8} 60 1780 0 0 0.2 0.2 {}
T {MB8: sink diode 4.5/3 at 10 uA: gm/Id near 8 (noise), Vdsat about 0.21 V} 60 1980 0 0 0.2 0.2 {}
T {MB6: replica of cascode MN3 at its density: VCN = YN + Vgs, with its body effect} 60 1380 0 0 0.2 0.2 {}
T {MA2: triode NMOS 2/4 on VCN: sinks' Vds 0.08-0.11 V over Vdsat at the hot crossings} 60 1600 0 0 0.2 0.2 {}
T {MT: tail, 34 unit fingers (340 uA at tt): 34, not 32, keeps the extracted stage within its settling row} 960 960 0 0 0.2 0.2 {}
T {M1: input, 144/1 in 18 fingers: gm/Id near 17, area for offset and flicker; own mismatch draw} 710 760 0 0 0.2 0.2 {}
T {M2: input, as M1} 1210 760 0 0 0.2 0.2 {}
T {MP1: top source, 28 unit fingers (280 uA = 170 from the pair + 110 folded); Vsd set by MA1} 710 160 0 0 0.2 0.2 {}
T {MP2: top source, as MP1} 1210 160 0 0 0.2 0.2 {}
T {MP3: PMOS cascode 300/0.5 at 110 uA: short L keeps the folding pole high (420/0.7 took the hold PM under 60 deg)} 710 360 0 0 0.2 0.2 {}
T {MP4: PMOS cascode, as MP3} 1210 360 0 0 0.2 0.2 {}
T {MN3: NMOS cascode 100/1 at 110 uA: off the signal path, long L for gain} 710 1260 0 0 0.2 0.2 {}
T {MN4: NMOS cascode, as MN3} 1210 1260 0 0 0.2 0.2 {}
T {MN5: fixed sink, 8 fingers 4.5/3 (80 uA) mirroring MB8: gm/Id near 8 for noise, L=3 for gain at ff_hot} 560 1510 0 0 0.2 0.2 {}
T {MN6: fixed sink, as MN5} 1360 1510 0 0 0.2 0.2 {}
T {MN7: CMFB sink, 4 unit fingers (40 uA), the density of storc_bias's VCMB replica} 810 1510 0 0 0.2 0.2 {}
T {MN8: CMFB sink, as MN7} 1110 1510 0 0 0.2 0.2 {}
T {CW1: estimated wire, output to the capacitor array} 1960 160 0 0 0.2 0.2 {}
T {CW2: as CW1} 1960 460 0 0 0.2 0.2 {}
T {CW3: estimated wire, folding node} 1960 760 0 0 0.2 0.2 {}
T {CW4: as CW3} 1960 1060 0 0 0.2 0.2 {}
T {CX1: 3 MIM units on the output: lower output noise bandwidth} 1960 1360 0 0 0.2 0.2 {}
T {CX2: as CX1} 1960 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0
L=1
W=12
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 0 0 1 {name=l3 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MB1
L=1
W=12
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
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 230 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 200 0 1 {name=l7 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MB2
L=3
W=60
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
C {devices/lab_pin.sym} 20 370 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 430 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -20 400 0 1 {name=l11 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 400 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 620 0 0 {name=MA1
L=4
W=14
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
C {devices/lab_pin.sym} 20 590 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 650 0 0 {name=l14 sig_type=std_logic lab=YP}
C {devices/lab_pin.sym} -20 620 0 1 {name=l15 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 20 620 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 820 0 0 {name=MB4
L=0.5
W=15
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
C {devices/lab_pin.sym} 20 790 0 0 {name=l16 sig_type=std_logic lab=YP}
C {devices/lab_pin.sym} 20 850 0 0 {name=l17 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} -20 820 0 1 {name=l18 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 20 820 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1020 0 0 {name=MB3
L=1
W=6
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
C {devices/lab_pin.sym} 20 990 0 0 {name=l20 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 20 1050 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 1020 0 1 {name=l22 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 1020 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1220 0 0 {name=MB5
L=3
W=30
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
C {devices/lab_pin.sym} 20 1190 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l25 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} -20 1220 0 1 {name=l26 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 1220 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1420 0 0 {name=MB6
L=1
W=5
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
C {devices/lab_pin.sym} 20 1390 0 0 {name=l28 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 20 1450 0 0 {name=l29 sig_type=std_logic lab=YN}
C {devices/lab_pin.sym} -20 1420 0 1 {name=l30 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 20 1420 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1640 0 0 {name=MA2
L=4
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
C {devices/lab_pin.sym} 20 1610 0 0 {name=l32 sig_type=std_logic lab=YN}
C {devices/lab_pin.sym} 20 1670 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 1640 0 1 {name=l34 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 20 1640 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MT
L=1
W=204
nf=34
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
C {devices/lab_pin.sym} 920 970 0 0 {name=l35 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 1000 0 1 {name=l37 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 650 800 0 0 {name=M1
L=1
W=144
nf=18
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
C {devices/lab_pin.sym} 670 770 0 0 {name=l39 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 670 830 0 0 {name=l40 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 630 800 0 1 {name=l41 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 670 800 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1150 800 0 0 {name=M2
L=1
W=144
nf=18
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
C {devices/lab_pin.sym} 1170 770 0 0 {name=l43 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 1170 830 0 0 {name=l44 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1130 800 0 1 {name=l45 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1170 800 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 650 200 0 0 {name=MP1
L=3
W=840
nf=28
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
C {devices/lab_pin.sym} 670 170 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 670 230 0 0 {name=l48 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 630 200 0 1 {name=l49 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 670 200 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1150 200 0 0 {name=MP2
L=3
W=840
nf=28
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
C {devices/lab_pin.sym} 1170 170 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1170 230 0 0 {name=l52 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 1130 200 0 1 {name=l53 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1170 200 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 650 400 0 0 {name=MP3
L=0.5
W=300
nf=30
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
C {devices/lab_pin.sym} 670 370 0 0 {name=l55 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 670 430 0 0 {name=l56 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 630 400 0 1 {name=l57 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 670 400 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1150 400 0 0 {name=MP4
L=0.5
W=300
nf=30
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
C {devices/lab_pin.sym} 1170 370 0 0 {name=l59 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 1170 430 0 0 {name=l60 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1130 400 0 1 {name=l61 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1170 400 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 650 1300 0 0 {name=MN3
L=1
W=100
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
C {devices/lab_pin.sym} 670 1270 0 0 {name=l63 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 670 1330 0 0 {name=l64 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 630 1300 0 1 {name=l65 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 670 1300 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1150 1300 0 0 {name=MN4
L=1
W=100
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
C {devices/lab_pin.sym} 1170 1270 0 0 {name=l67 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1170 1330 0 0 {name=l68 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 1130 1300 0 1 {name=l69 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1170 1300 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 1550 0 0 {name=MN5
L=3
W=36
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
C {devices/lab_pin.sym} 520 1520 0 0 {name=l71 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 520 1580 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 1550 0 1 {name=l73 sig_type=std_logic lab=VSN}
C {devices/lab_pin.sym} 520 1550 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1550 0 0 {name=MN6
L=3
W=36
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
C {devices/lab_pin.sym} 1320 1520 0 0 {name=l75 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 1320 1580 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 1550 0 1 {name=l77 sig_type=std_logic lab=VSN}
C {devices/lab_pin.sym} 1320 1550 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 750 1550 0 0 {name=MN7
L=1
W=24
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
C {devices/lab_pin.sym} 770 1520 0 0 {name=l79 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 770 1580 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 730 1550 0 1 {name=l81 sig_type=std_logic lab=CMFB}
C {devices/lab_pin.sym} 770 1550 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1050 1550 0 0 {name=MN8
L=1
W=24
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
C {devices/lab_pin.sym} 1070 1520 0 0 {name=l83 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 1070 1580 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1030 1550 0 1 {name=l85 sig_type=std_logic lab=CMFB}
C {devices/lab_pin.sym} 1070 1550 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {capa.sym} 1900 200 0 0 {name=CW1
m=1
value=20f}
C {devices/lab_pin.sym} 1900 170 0 0 {name=l87 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1900 230 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {capa.sym} 1900 500 0 0 {name=CW2
m=1
value=20f}
C {devices/lab_pin.sym} 1900 470 0 0 {name=l89 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1900 530 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {capa.sym} 1900 800 0 0 {name=CW3
m=1
value=5f}
C {devices/lab_pin.sym} 1900 770 0 0 {name=l91 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 1900 830 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {capa.sym} 1900 1100 0 0 {name=CW4
m=1
value=5f}
C {devices/lab_pin.sym} 1900 1070 0 0 {name=l93 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 1900 1130 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1820 0 0 {name=MB7
L=3
W=30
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
C {devices/lab_pin.sym} 20 1790 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1850 0 0 {name=l96 sig_type=std_logic lab=VSN}
C {devices/lab_pin.sym} -20 1820 0 1 {name=l97 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 1820 0 0 {name=l98 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2020 0 0 {name=MB8
L=3
W=4.5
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
C {devices/lab_pin.sym} 20 1990 0 0 {name=l99 sig_type=std_logic lab=VSN}
C {devices/lab_pin.sym} 20 2050 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 2020 0 1 {name=l101 sig_type=std_logic lab=VSN}
C {devices/lab_pin.sym} 20 2020 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 1400 0 0 {name=CX1 model=cap_mim_m3_1 W=4 L=4 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1370 0 0 {name=l105 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1900 1430 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 1700 0 0 {name=CX2 model=cap_mim_m3_1 W=4 L=4 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1670 0 0 {name=l107 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1900 1730 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -400 -240 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -400 -210 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=CMFB}
C {devices/ipin.sym} -400 -150 0 0 {name=p6 lab=IBIAS}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 -90 0 0 {name=p8 lab=VSS}
