v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {storc_ota: NMOS-input folded cascode, fully differential. OUTP - OUTN = A (INP - INN): the INP device folds into OUTN.
IBIAS: 20 uA (tt) from storc_bias into MB0; unit NMOS finger 6/1 at 10 uA, unit PMOS finger 30/3 at 10 uA.
Tail 34 units (340 uA; 32 before the layout: the drawn stage settles slew-bound), top sources 28 PMOS fingers (280 uA), bottom sinks 8 fixed (sink finger 4.5/3) + CMFB (110 uA in each cascode).
Cascode gates from wide-swing replicas, no I R drop: each is a diode replica of its cascode at the cascode's current density (MB4, MB6)
standing on a triode device whose gate is that same cascode gate (MA1, MA2). The triode device's Vds is what the source or sink gets
(about 0.07-0.12 V over its Vdsat); it scales with the bias current as Vdsat does, and the replica carries the cascode's body effect.
The constant-gm current runs about 40 % high where poly is low and the transistors slow or fast and hot (the crossings): there the
least Vds - Vdsat over the +-0.3 V swing of the output branches is still above 50 mV (bench ota, headroom_min_mv).
Fold current 110 uA (was 180, then 120 uA): lower Vdsat in sources, cascodes and sinks for the 0.51 V over a 1.2 V output at 1.71 V, and less sink noise.
CX1, CX2: 3 MIM units a side on the outputs: lower noise bandwidth at the output node (stage noise and the hold's), at a few % of the load.
Schematic, signoff sim at tt / ss_cold / ss_hot / ff_hot: lowest gain over +-0.3 V per side 74.1 / 73.4 / 71.0 / 72.8 dB, headroom_min_mv 79 / 63 / 88 / 101,
OTA supply 1.09 / 0.71 / 1.03 / 1.61 mW (bench ota); PM 67.9 / 66.1 / 69.9 / 69.1, CM 79.1 / 78.0 / 78.6 / 79.9 deg (bench loop); stage noise 118.3 / 101.9 / 123.8 / 139.6 uV (bench noise).
At the crossings (storc_crossings.toml): gain 67.8 dB and headroom_min_mv 78 at x_ss_hot_plo, 68.9 dB at x_ff_hot_lv_plo; noise 143.9 uV at x_ss_hot_plo; PM >= 63.7 deg.} -40 -420 0 0 0.3 0.3 {}
T {MB0: unit diode, 2 fingers 6/1 at 10 uA each: MT, MB1, MB3 share this finger and density (the fixed sinks mirror MB8)} 60 -40 0 0 0.2 0.2 {}
T {MB1: 20 uA into the PMOS diode MB2} 60 160 0 0 0.2 0.2 {}
T {MB2: PMOS unit diode, 2 fingers 30/3: L=3 keeps the top sources gm low (noise); W=30 puts their Vdsat near 0.17 V (tt), 0.23 V at +40 % current} 60 360 0 0 0.2 0.2 {}
T {MA1: triode PMOS 14/4, gate on VCP, 10 uA: its Vsd (YP) is the top sources Vsd, about 0.3 V at tt; 14/4 sets it about 0.1 V over their Vdsat} 60 580 0 0 0.2 0.2 {}
T {MB4: diode replica of the PMOS cascode MP3 (15/0.5 at 10 uA, MP3 300/0.5 at 110 uA): VCP = YP - Vsg, with the cascode body effect} 60 780 0 0 0.2 0.2 {}
T {MB3: one unit finger, 10 uA for the VCP branch} 60 980 0 0 0.2 0.2 {}
T {MB5: one PMOS unit finger (30/3), 10 uA for the VCN branch} 60 1180 0 0 0.2 0.2 {}
T {MB7: one PMOS unit finger (30/3), 10 uA into MB8} 60 1780 0 0 0.2 0.2 {}
T {MB8: sink diode, one finger 4.5/3 at 10 uA: W/L 1.5 sets the sinks' gm/Id near 8 (noise), Vdsat about 0.21 V (tt), 0.28 V at +40 % current} 60 1980 0 0 0.2 0.2 {}
T {MB6: diode replica of the NMOS cascode MN3 (5/1 at 10 uA, MN3 100/1 at 110 uA): VCN = YN + Vgs, with the cascode body effect} 60 1380 0 0 0.2 0.2 {}
T {MA2: triode NMOS 2/4, gate on VCN, 10 uA: its Vds (YN) is the sinks Vds, about 0.3 V at tt, 0.08-0.11 V over their Vdsat at the hot crossings} 60 1600 0 0 0.2 0.2 {}
T {MT: tail, 34 unit fingers: 340 uA at tt, about 240 uA at ss_cold; the slewing current: 34 (not 32) keeps the extracted stage within its settling row} 960 960 0 0 0.2 0.2 {}
T {M1: input, W 144 L 1 in 18 fingers: gm/Id near 17, WL 144 um2 for offset and flicker noise; separate from M2 (own mismatch draw)} 710 760 0 0 0.2 0.2 {}
T {M2: input, as M1} 1210 760 0 0 0.2 0.2 {}
T {MP1: top source, 28 PMOS unit fingers at 10 uA (280 uA = 170 from the pair + 110 folded): L=3, Vdsat about 0.17 V (tt), Vsd set by MA1} 710 160 0 0 0.2 0.2 {}
T {MP2: top source, as MP1} 1210 160 0 0 0.2 0.2 {}
T {MP3: PMOS cascode W 300 L 0.5 at 110 uA: short L keeps the folding-node pole high (W 420 L 0.7 took the hold margin under 60 deg), Vdsat near 0.11 V} 710 360 0 0 0.2 0.2 {}
T {MP4: PMOS cascode, as MP3} 1210 360 0 0 0.2 0.2 {}
T {MN3: NMOS cascode W 100 L 1 at 110 uA: off the signal path, so long L for gain} 710 1260 0 0 0.2 0.2 {}
T {MN4: NMOS cascode, as MN3} 1210 1260 0 0 0.2 0.2 {}
T {MN5: fixed sink, 8 fingers 4.5/3 (80 uA), mirrors MB8: gm/Id near 8 (6/1 fingers sit near 15), lower noise; L=3 for the gain at ff_hot} 560 1510 0 0 0.2 0.2 {}
T {MN6: fixed sink, as MN5} 1360 1510 0 0 0.2 0.2 {}
T {MN7: CMFB sink, 4 unit fingers (40 uA at VCMB): the unit density of the VCMB replica in storc_bias; the fixed sink takes the rest (noise)} 810 1510 0 0 0.2 0.2 {}
T {MN8: CMFB sink, as MN7} 1110 1510 0 0 0.2 0.2 {}
T {CW1: estimated wire load, output net to the capacitor array} 1960 160 0 0 0.2 0.2 {}
T {CW2: estimated wire load, as CW1} 1960 460 0 0 0.2 0.2 {}
T {CW3: estimated wire load, folding node} 1960 760 0 0 0.2 0.2 {}
T {CW4: estimated wire load, folding node} 1960 1060 0 0 0.2 0.2 {}
T {CX1: output cap, 3 MIM units (4x4, about 0.1 pF) to VSS, bottom plate on VSS: cuts the output node noise bandwidth} 1960 1360 0 0 0.2 0.2 {}
T {CX2: output cap, as CX1} 1960 1660 0 0 0.2 0.2 {}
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
