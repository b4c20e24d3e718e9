v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {storc_tg: LVT transmission gate, A to B while EN is high} -40 -260 0 0 0.3 0.3 {}
T {MN: minimum L for the least channel charge; LVT, since plain devices lose 0.9 V to body effect at ss_cold
20 um with MP: 365 ohm worst over 0.6-1.2 V at ss_cold (tg bench)} 180 -40 0 0 0.22 0.22 {}
T {MP: the LVT pfet's least L; twice MN's width for the 1.2 V end, where MN is weakest} 180 160 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=MN
L=0.15
W=20
nf=2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 200 0 0 {name=MP
L=0.35
W=40
nf=2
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
C {devices/lab_pin.sym} 120 -30 0 0 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 120 30 0 0 {name=l2 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 80 0 0 1 {name=l3 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 120 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 230 0 0 {name=l5 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 120 170 0 0 {name=l6 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 80 200 0 1 {name=l7 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 120 200 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -200 -70 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -200 -40 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -200 -10 0 0 {name=p4 lab=ENB}
C {devices/iopin.sym} -200 20 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 50 0 0 {name=p6 lab=VSS}
