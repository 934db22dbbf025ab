v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N -20 -400 -40 -400 {lab=left}
N 20 -430 20 -450 {lab=VPWR}
N 20 -370 20 -350 {lab=QN}
N 20 -400 140 -400 {lab=VPWR}
N -20 -200 -40 -200 {lab=left}
N 20 -230 20 -250 {lab=QN}
N 20 -170 20 -150 {lab=VGND}
N 20 -200 140 -200 {lab=VGND}
N 280 -400 260 -400 {lab=S_N}
N 320 -430 320 -450 {lab=VPWR}
N 320 -370 320 -350 {lab=left}
N 320 -400 440 -400 {lab=VPWR}
N 580 -400 560 -400 {lab=right}
N 620 -430 620 -450 {lab=VPWR}
N 620 -370 620 -350 {lab=left}
N 620 -400 740 -400 {lab=VPWR}
N 580 -200 560 -200 {lab=right}
N 620 -230 620 -250 {lab=left}
N 620 -170 620 -150 {lab=mid_left}
N 620 -200 740 -200 {lab=VGND}
N 580 0 560 0 {lab=S_N}
N 620 -30 620 -50 {lab=mid_left}
N 620 30 620 50 {lab=VGND}
N 620 0 740 0 {lab=VGND}
N 1180 -400 1160 -400 {lab=left}
N 1220 -430 1220 -450 {lab=VPWR}
N 1220 -370 1220 -350 {lab=right}
N 1220 -400 1340 -400 {lab=VPWR}
N 1180 -200 1160 -200 {lab=left}
N 1220 -230 1220 -250 {lab=right}
N 1220 -170 1220 -150 {lab=mid_right}
N 1220 -200 1340 -200 {lab=VGND}
N 1180 0 1160 0 {lab=R_N}
N 1220 -30 1220 -50 {lab=mid_right}
N 1220 30 1220 50 {lab=VGND}
N 1220 0 1340 0 {lab=VGND}
N 1480 -400 1460 -400 {lab=R_N}
N 1520 -430 1520 -450 {lab=VPWR}
N 1520 -370 1520 -350 {lab=right}
N 1520 -400 1640 -400 {lab=VPWR}
N 1780 -400 1760 -400 {lab=right}
N 1820 -430 1820 -450 {lab=VPWR}
N 1820 -370 1820 -350 {lab=Q}
N 1820 -400 1940 -400 {lab=VPWR}
N 1780 -200 1760 -200 {lab=right}
N 1820 -230 1820 -250 {lab=Q}
N 1820 -170 1820 -150 {lab=VGND}
N 1820 -200 1940 -200 {lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPON
L=0.15
W=0.7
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
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MNON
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
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MPSL
L=0.15
W=0.6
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
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MPXL
L=0.15
W=0.55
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
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MNXL
L=0.15
W=0.6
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
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNSL
L=0.15
W=0.45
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
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MPXR
L=0.15
W=0.55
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=MNXR
L=0.15
W=0.6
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNRR
L=0.15
W=0.45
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
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=MPRR
L=0.15
W=0.6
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
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=MPOQ
L=0.15
W=0.7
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
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=MNOQ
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
C {devices/lab_pin.sym} -40 -400 0 0 {name=p1 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 20 -450 0 1 {name=p2 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 20 -350 0 1 {name=p3 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 140 -400 0 1 {name=p4 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} -40 -200 0 0 {name=p5 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 20 -250 0 1 {name=p6 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 20 -150 0 1 {name=p7 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 140 -200 0 1 {name=p8 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 260 -400 0 0 {name=p9 sig_type=std_logic lab=S_N}
C {devices/lab_pin.sym} 320 -450 0 1 {name=p10 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 320 -350 0 1 {name=p11 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 440 -400 0 1 {name=p12 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 560 -400 0 0 {name=p13 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 620 -450 0 1 {name=p14 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 620 -350 0 1 {name=p15 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 740 -400 0 1 {name=p16 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 560 -200 0 0 {name=p17 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 620 -250 0 1 {name=p18 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 620 -150 0 1 {name=p19 sig_type=std_logic lab=mid_left}
C {devices/lab_pin.sym} 740 -200 0 1 {name=p20 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 560 0 0 0 {name=p21 sig_type=std_logic lab=S_N}
C {devices/lab_pin.sym} 620 -50 0 1 {name=p22 sig_type=std_logic lab=mid_left}
C {devices/lab_pin.sym} 620 50 0 1 {name=p23 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 740 0 0 1 {name=p24 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1160 -400 0 0 {name=p25 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 1220 -450 0 1 {name=p26 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1220 -350 0 1 {name=p27 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 1340 -400 0 1 {name=p28 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1160 -200 0 0 {name=p29 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 1220 -250 0 1 {name=p30 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=p31 sig_type=std_logic lab=mid_right}
C {devices/lab_pin.sym} 1340 -200 0 1 {name=p32 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1160 0 0 0 {name=p33 sig_type=std_logic lab=R_N}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=p34 sig_type=std_logic lab=mid_right}
C {devices/lab_pin.sym} 1220 50 0 1 {name=p35 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1340 0 0 1 {name=p36 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1460 -400 0 0 {name=p37 sig_type=std_logic lab=R_N}
C {devices/lab_pin.sym} 1520 -450 0 1 {name=p38 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1520 -350 0 1 {name=p39 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 1640 -400 0 1 {name=p40 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1760 -400 0 0 {name=p41 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 1820 -450 0 1 {name=p42 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1820 -350 0 1 {name=p43 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1940 -400 0 1 {name=p44 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1760 -200 0 0 {name=p45 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 1820 -250 0 1 {name=p46 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1820 -150 0 1 {name=p47 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1940 -200 0 1 {name=p48 sig_type=std_logic lab=VGND}
C {devices/ipin.sym} -300 -460 0 0 {name=p101 lab=S_N}
C {devices/ipin.sym} -300 -420 0 0 {name=p102 lab=R_N}
C {devices/opin.sym} -300 -380 0 0 {name=p103 lab=Q}
C {devices/opin.sym} -300 -340 0 0 {name=p104 lab=QN}
C {devices/iopin.sym} -300 -300 0 0 {name=p105 lab=VPWR}
C {devices/iopin.sym} -300 -260 0 0 {name=p106 lab=VGND}
T {output inverter} -40 -520 0 0 0.4 0.4 {}
T {NAND2 left} 420 -520 0 0 0.4 0.4 {}
T {NAND2 right} 1260 -520 0 0 0.4 0.4 {}
T {output inverter} 1760 -520 0 0 0.4 0.4 {}
