v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N -620 -400 -640 -400 {lab=qn_inner}
N -580 -430 -580 -450 {lab=VPWR}
N -580 -370 -580 -350 {lab=QN}
N -580 -400 -460 -400 {lab=VPWR}
N -620 -200 -640 -200 {lab=qn_inner}
N -580 -230 -580 -250 {lab=QN}
N -580 -170 -580 -150 {lab=VGND}
N -580 -200 -460 -200 {lab=VGND}
N -320 -400 -340 -400 {lab=qn_filter}
N -280 -430 -280 -450 {lab=VPWR}
N -280 -370 -280 -350 {lab=qn_inner}
N -280 -400 -160 -400 {lab=VPWR}
N -320 -200 -340 -200 {lab=qn_filter}
N -280 -230 -280 -250 {lab=qn_inner}
N -280 -170 -280 -150 {lab=VGND}
N -280 -200 -160 -200 {lab=VGND}
N -20 -400 -40 -400 {lab=right}
N 20 -430 20 -450 {lab=left}
N 20 -370 20 -350 {lab=qn_filter}
N 20 -400 140 -400 {lab=VPWR}
N -20 -200 -40 -200 {lab=right}
N 20 -230 20 -250 {lab=qn_filter}
N 20 -170 20 -150 {lab=VGND}
N 20 -200 140 -200 {lab=VGND}
N 280 -400 260 -400 {lab=A}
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
N 580 0 560 0 {lab=A}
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
N 1180 0 1160 0 {lab=B}
N 1220 -30 1220 -50 {lab=mid_right}
N 1220 30 1220 50 {lab=VGND}
N 1220 0 1340 0 {lab=VGND}
N 1480 -400 1460 -400 {lab=B}
N 1520 -430 1520 -450 {lab=VPWR}
N 1520 -370 1520 -350 {lab=right}
N 1520 -400 1640 -400 {lab=VPWR}
N 1780 -400 1760 -400 {lab=left}
N 1820 -430 1820 -450 {lab=right}
N 1820 -370 1820 -350 {lab=q_filter}
N 1820 -400 1940 -400 {lab=VPWR}
N 1780 -200 1760 -200 {lab=left}
N 1820 -230 1820 -250 {lab=q_filter}
N 1820 -170 1820 -150 {lab=VGND}
N 1820 -200 1940 -200 {lab=VGND}
N 2080 -400 2060 -400 {lab=q_filter}
N 2120 -430 2120 -450 {lab=VPWR}
N 2120 -370 2120 -350 {lab=q_inner}
N 2120 -400 2240 -400 {lab=VPWR}
N 2080 -200 2060 -200 {lab=q_filter}
N 2120 -230 2120 -250 {lab=q_inner}
N 2120 -170 2120 -150 {lab=VGND}
N 2120 -200 2240 -200 {lab=VGND}
N 2380 -400 2360 -400 {lab=q_inner}
N 2420 -430 2420 -450 {lab=VPWR}
N 2420 -370 2420 -350 {lab=Q}
N 2420 -400 2540 -400 {lab=VPWR}
N 2380 -200 2360 -200 {lab=q_inner}
N 2420 -230 2420 -250 {lab=Q}
N 2420 -170 2420 -150 {lab=VGND}
N 2420 -200 2540 -200 {lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} -600 -400 0 0 {name=MPDN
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
C {sky130_fd_pr/nfet_01v8.sym} -600 -200 0 0 {name=MNDN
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
C {sky130_fd_pr/pfet_01v8.sym} -300 -400 0 0 {name=MPIN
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -300 -200 0 0 {name=MNIN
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
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPFN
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MNFN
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
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MPAL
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MPXL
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
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNAL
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
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MPXR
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNBR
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
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=MPBR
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=MPFQ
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=MNFQ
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
C {sky130_fd_pr/pfet_01v8.sym} 2100 -400 0 0 {name=MPIQ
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -200 0 0 {name=MNIQ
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
C {sky130_fd_pr/pfet_01v8.sym} 2400 -400 0 0 {name=MPDQ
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
C {sky130_fd_pr/nfet_01v8.sym} 2400 -200 0 0 {name=MNDQ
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
C {devices/lab_pin.sym} -640 -400 0 0 {name=p1 sig_type=std_logic lab=qn_inner}
C {devices/lab_pin.sym} -580 -450 0 1 {name=p2 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} -580 -350 0 1 {name=p3 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} -460 -400 0 1 {name=p4 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} -640 -200 0 0 {name=p5 sig_type=std_logic lab=qn_inner}
C {devices/lab_pin.sym} -580 -250 0 1 {name=p6 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} -580 -150 0 1 {name=p7 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} -460 -200 0 1 {name=p8 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} -340 -400 0 0 {name=p9 sig_type=std_logic lab=qn_filter}
C {devices/lab_pin.sym} -280 -450 0 1 {name=p10 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} -280 -350 0 1 {name=p11 sig_type=std_logic lab=qn_inner}
C {devices/lab_pin.sym} -160 -400 0 1 {name=p12 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} -340 -200 0 0 {name=p13 sig_type=std_logic lab=qn_filter}
C {devices/lab_pin.sym} -280 -250 0 1 {name=p14 sig_type=std_logic lab=qn_inner}
C {devices/lab_pin.sym} -280 -150 0 1 {name=p15 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} -160 -200 0 1 {name=p16 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} -40 -400 0 0 {name=p17 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 20 -450 0 1 {name=p18 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 20 -350 0 1 {name=p19 sig_type=std_logic lab=qn_filter}
C {devices/lab_pin.sym} 140 -400 0 1 {name=p20 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} -40 -200 0 0 {name=p21 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 20 -250 0 1 {name=p22 sig_type=std_logic lab=qn_filter}
C {devices/lab_pin.sym} 20 -150 0 1 {name=p23 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 140 -200 0 1 {name=p24 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 260 -400 0 0 {name=p25 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 320 -450 0 1 {name=p26 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 320 -350 0 1 {name=p27 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 440 -400 0 1 {name=p28 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 560 -400 0 0 {name=p29 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 620 -450 0 1 {name=p30 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 620 -350 0 1 {name=p31 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 740 -400 0 1 {name=p32 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 560 -200 0 0 {name=p33 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 620 -250 0 1 {name=p34 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 620 -150 0 1 {name=p35 sig_type=std_logic lab=mid_left}
C {devices/lab_pin.sym} 740 -200 0 1 {name=p36 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 560 0 0 0 {name=p37 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 620 -50 0 1 {name=p38 sig_type=std_logic lab=mid_left}
C {devices/lab_pin.sym} 620 50 0 1 {name=p39 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 740 0 0 1 {name=p40 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1160 -400 0 0 {name=p41 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 1220 -450 0 1 {name=p42 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1220 -350 0 1 {name=p43 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 1340 -400 0 1 {name=p44 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1160 -200 0 0 {name=p45 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 1220 -250 0 1 {name=p46 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=p47 sig_type=std_logic lab=mid_right}
C {devices/lab_pin.sym} 1340 -200 0 1 {name=p48 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1160 0 0 0 {name=p49 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=p50 sig_type=std_logic lab=mid_right}
C {devices/lab_pin.sym} 1220 50 0 1 {name=p51 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1340 0 0 1 {name=p52 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1460 -400 0 0 {name=p53 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1520 -450 0 1 {name=p54 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1520 -350 0 1 {name=p55 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 1640 -400 0 1 {name=p56 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1760 -400 0 0 {name=p57 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 1820 -450 0 1 {name=p58 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 1820 -350 0 1 {name=p59 sig_type=std_logic lab=q_filter}
C {devices/lab_pin.sym} 1940 -400 0 1 {name=p60 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1760 -200 0 0 {name=p61 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 1820 -250 0 1 {name=p62 sig_type=std_logic lab=q_filter}
C {devices/lab_pin.sym} 1820 -150 0 1 {name=p63 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1940 -200 0 1 {name=p64 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2060 -400 0 0 {name=p65 sig_type=std_logic lab=q_filter}
C {devices/lab_pin.sym} 2120 -450 0 1 {name=p66 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2120 -350 0 1 {name=p67 sig_type=std_logic lab=q_inner}
C {devices/lab_pin.sym} 2240 -400 0 1 {name=p68 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2060 -200 0 0 {name=p69 sig_type=std_logic lab=q_filter}
C {devices/lab_pin.sym} 2120 -250 0 1 {name=p70 sig_type=std_logic lab=q_inner}
C {devices/lab_pin.sym} 2120 -150 0 1 {name=p71 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2240 -200 0 1 {name=p72 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2360 -400 0 0 {name=p73 sig_type=std_logic lab=q_inner}
C {devices/lab_pin.sym} 2420 -450 0 1 {name=p74 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2420 -350 0 1 {name=p75 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2540 -400 0 1 {name=p76 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2360 -200 0 0 {name=p77 sig_type=std_logic lab=q_inner}
C {devices/lab_pin.sym} 2420 -250 0 1 {name=p78 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2420 -150 0 1 {name=p79 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2540 -200 0 1 {name=p80 sig_type=std_logic lab=VGND}
C {devices/ipin.sym} -900 -460 0 0 {name=p101 lab=A}
C {devices/ipin.sym} -900 -420 0 0 {name=p102 lab=B}
C {devices/opin.sym} -900 -380 0 0 {name=p103 lab=Q}
C {devices/opin.sym} -900 -340 0 0 {name=p104 lab=QN}
C {devices/iopin.sym} -900 -300 0 0 {name=p105 lab=VPWR}
C {devices/iopin.sym} -900 -260 0 0 {name=p106 lab=VGND}
T {output buffer, QN} -640 -520 0 0 0.4 0.4 {}
T {metastability filter, QN} -40 -520 0 0 0.4 0.4 {}
T {NAND2 left} 420 -520 0 0 0.4 0.4 {}
T {NAND2 right} 1260 -520 0 0 0.4 0.4 {}
T {metastability filter, Q} 1760 -520 0 0 0.4 0.4 {}
T {output buffer, Q} 2060 -520 0 0 0.4 0.4 {}
