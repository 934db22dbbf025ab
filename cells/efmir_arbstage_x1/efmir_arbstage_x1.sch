v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N -20 -600 -40 -600 {lab=A}
N 20 -630 20 -650 {lab=VPWR}
N 20 -570 20 -550 {lab=a_pass_p}
N 20 -600 140 -600 {lab=VPWR}
N -20 -400 -40 -400 {lab=C}
N 20 -430 20 -450 {lab=a_pass_p}
N 20 -370 20 -350 {lab=xa}
N 20 -400 140 -400 {lab=VPWR}
N -20 -200 -40 -200 {lab=cbar}
N 20 -230 20 -250 {lab=xa}
N 20 -170 20 -150 {lab=a_pass_n}
N 20 -200 140 -200 {lab=VGND}
N -20 0 -40 0 {lab=A}
N 20 -30 20 -50 {lab=a_pass_n}
N 20 30 20 50 {lab=VGND}
N 20 0 140 0 {lab=VGND}
N 280 -600 260 -600 {lab=B}
N 320 -630 320 -650 {lab=VPWR}
N 320 -570 320 -550 {lab=a_swap_p}
N 320 -600 440 -600 {lab=VPWR}
N 280 -400 260 -400 {lab=cbar}
N 320 -430 320 -450 {lab=a_swap_p}
N 320 -370 320 -350 {lab=xa}
N 320 -400 440 -400 {lab=VPWR}
N 280 -200 260 -200 {lab=C}
N 320 -230 320 -250 {lab=xa}
N 320 -170 320 -150 {lab=a_swap_n}
N 320 -200 440 -200 {lab=VGND}
N 280 0 260 0 {lab=B}
N 320 -30 320 -50 {lab=a_swap_n}
N 320 30 320 50 {lab=VGND}
N 320 0 440 0 {lab=VGND}
N 580 -400 560 -400 {lab=xa}
N 620 -430 620 -450 {lab=VPWR}
N 620 -370 620 -350 {lab=YA}
N 620 -400 740 -400 {lab=VPWR}
N 580 -200 560 -200 {lab=xa}
N 620 -230 620 -250 {lab=YA}
N 620 -170 620 -150 {lab=VGND}
N 620 -200 740 -200 {lab=VGND}
N 980 -400 960 -400 {lab=C}
N 1020 -430 1020 -450 {lab=VPWR}
N 1020 -370 1020 -350 {lab=cbar}
N 1020 -400 1140 -400 {lab=VPWR}
N 980 -200 960 -200 {lab=C}
N 1020 -230 1020 -250 {lab=cbar}
N 1020 -170 1020 -150 {lab=VGND}
N 1020 -200 1140 -200 {lab=VGND}
N 1280 -400 1260 -400 {lab=C}
N 1320 -430 1320 -450 {lab=VPWR}
N 1320 -370 1320 -350 {lab=cbar}
N 1320 -400 1440 -400 {lab=VPWR}
N 1280 -200 1260 -200 {lab=C}
N 1320 -230 1320 -250 {lab=cbar}
N 1320 -170 1320 -150 {lab=VGND}
N 1320 -200 1440 -200 {lab=VGND}
N 1680 -600 1660 -600 {lab=B}
N 1720 -630 1720 -650 {lab=VPWR}
N 1720 -570 1720 -550 {lab=b_pass_p}
N 1720 -600 1840 -600 {lab=VPWR}
N 1680 -400 1660 -400 {lab=C}
N 1720 -430 1720 -450 {lab=b_pass_p}
N 1720 -370 1720 -350 {lab=xb}
N 1720 -400 1840 -400 {lab=VPWR}
N 1680 -200 1660 -200 {lab=cbar}
N 1720 -230 1720 -250 {lab=xb}
N 1720 -170 1720 -150 {lab=b_pass_n}
N 1720 -200 1840 -200 {lab=VGND}
N 1680 0 1660 0 {lab=B}
N 1720 -30 1720 -50 {lab=b_pass_n}
N 1720 30 1720 50 {lab=VGND}
N 1720 0 1840 0 {lab=VGND}
N 1980 -600 1960 -600 {lab=A}
N 2020 -630 2020 -650 {lab=VPWR}
N 2020 -570 2020 -550 {lab=b_swap_p}
N 2020 -600 2140 -600 {lab=VPWR}
N 1980 -400 1960 -400 {lab=cbar}
N 2020 -430 2020 -450 {lab=b_swap_p}
N 2020 -370 2020 -350 {lab=xb}
N 2020 -400 2140 -400 {lab=VPWR}
N 1980 -200 1960 -200 {lab=C}
N 2020 -230 2020 -250 {lab=xb}
N 2020 -170 2020 -150 {lab=b_swap_n}
N 2020 -200 2140 -200 {lab=VGND}
N 1980 0 1960 0 {lab=A}
N 2020 -30 2020 -50 {lab=b_swap_n}
N 2020 30 2020 50 {lab=VGND}
N 2020 0 2140 0 {lab=VGND}
N 2280 -400 2260 -400 {lab=xb}
N 2320 -430 2320 -450 {lab=VPWR}
N 2320 -370 2320 -350 {lab=YB}
N 2320 -400 2440 -400 {lab=VPWR}
N 2280 -200 2260 -200 {lab=xb}
N 2320 -230 2320 -250 {lab=YB}
N 2320 -170 2320 -150 {lab=VGND}
N 2320 -200 2440 -200 {lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MPPA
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPEPA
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MNEPA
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
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNPA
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
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=MPSA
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MPESA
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=MNESA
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
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNSA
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
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MPOA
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
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MNOA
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
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MPCL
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=MNCL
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
C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=MPCR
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -200 0 0 {name=MNCR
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
C {sky130_fd_pr/pfet_01v8.sym} 1700 -600 0 0 {name=MPPB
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -400 0 0 {name=MPEPB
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -200 0 0 {name=MNEPB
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
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MNPB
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
C {sky130_fd_pr/pfet_01v8.sym} 2000 -600 0 0 {name=MPSB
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=MPESB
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -200 0 0 {name=MNESB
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
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MNSB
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
C {sky130_fd_pr/pfet_01v8.sym} 2300 -400 0 0 {name=MPOB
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
C {sky130_fd_pr/nfet_01v8.sym} 2300 -200 0 0 {name=MNOB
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
C {devices/lab_pin.sym} -40 -600 0 0 {name=p1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 -650 0 1 {name=p2 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 20 -550 0 1 {name=p3 sig_type=std_logic lab=a_pass_p}
C {devices/lab_pin.sym} 140 -600 0 1 {name=p4 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} -40 -400 0 0 {name=p5 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 20 -450 0 1 {name=p6 sig_type=std_logic lab=a_pass_p}
C {devices/lab_pin.sym} 20 -350 0 1 {name=p7 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 140 -400 0 1 {name=p8 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} -40 -200 0 0 {name=p9 sig_type=std_logic lab=cbar}
C {devices/lab_pin.sym} 20 -250 0 1 {name=p10 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 20 -150 0 1 {name=p11 sig_type=std_logic lab=a_pass_n}
C {devices/lab_pin.sym} 140 -200 0 1 {name=p12 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} -40 0 0 0 {name=p13 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 -50 0 1 {name=p14 sig_type=std_logic lab=a_pass_n}
C {devices/lab_pin.sym} 20 50 0 1 {name=p15 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 140 0 0 1 {name=p16 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 260 -600 0 0 {name=p17 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 320 -650 0 1 {name=p18 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 320 -550 0 1 {name=p19 sig_type=std_logic lab=a_swap_p}
C {devices/lab_pin.sym} 440 -600 0 1 {name=p20 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 260 -400 0 0 {name=p21 sig_type=std_logic lab=cbar}
C {devices/lab_pin.sym} 320 -450 0 1 {name=p22 sig_type=std_logic lab=a_swap_p}
C {devices/lab_pin.sym} 320 -350 0 1 {name=p23 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 440 -400 0 1 {name=p24 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 260 -200 0 0 {name=p25 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 320 -250 0 1 {name=p26 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 320 -150 0 1 {name=p27 sig_type=std_logic lab=a_swap_n}
C {devices/lab_pin.sym} 440 -200 0 1 {name=p28 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 260 0 0 0 {name=p29 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 320 -50 0 1 {name=p30 sig_type=std_logic lab=a_swap_n}
C {devices/lab_pin.sym} 320 50 0 1 {name=p31 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 440 0 0 1 {name=p32 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 560 -400 0 0 {name=p33 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 620 -450 0 1 {name=p34 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 620 -350 0 1 {name=p35 sig_type=std_logic lab=YA}
C {devices/lab_pin.sym} 740 -400 0 1 {name=p36 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 560 -200 0 0 {name=p37 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 620 -250 0 1 {name=p38 sig_type=std_logic lab=YA}
C {devices/lab_pin.sym} 620 -150 0 1 {name=p39 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 740 -200 0 1 {name=p40 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 960 -400 0 0 {name=p41 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1020 -450 0 1 {name=p42 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1020 -350 0 1 {name=p43 sig_type=std_logic lab=cbar}
C {devices/lab_pin.sym} 1140 -400 0 1 {name=p44 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 960 -200 0 0 {name=p45 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1020 -250 0 1 {name=p46 sig_type=std_logic lab=cbar}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=p47 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1140 -200 0 1 {name=p48 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1260 -400 0 0 {name=p49 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1320 -450 0 1 {name=p50 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1320 -350 0 1 {name=p51 sig_type=std_logic lab=cbar}
C {devices/lab_pin.sym} 1440 -400 0 1 {name=p52 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1260 -200 0 0 {name=p53 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1320 -250 0 1 {name=p54 sig_type=std_logic lab=cbar}
C {devices/lab_pin.sym} 1320 -150 0 1 {name=p55 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1440 -200 0 1 {name=p56 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1660 -600 0 0 {name=p57 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1720 -650 0 1 {name=p58 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1720 -550 0 1 {name=p59 sig_type=std_logic lab=b_pass_p}
C {devices/lab_pin.sym} 1840 -600 0 1 {name=p60 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1660 -400 0 0 {name=p61 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1720 -450 0 1 {name=p62 sig_type=std_logic lab=b_pass_p}
C {devices/lab_pin.sym} 1720 -350 0 1 {name=p63 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1840 -400 0 1 {name=p64 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1660 -200 0 0 {name=p65 sig_type=std_logic lab=cbar}
C {devices/lab_pin.sym} 1720 -250 0 1 {name=p66 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1720 -150 0 1 {name=p67 sig_type=std_logic lab=b_pass_n}
C {devices/lab_pin.sym} 1840 -200 0 1 {name=p68 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1660 0 0 0 {name=p69 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1720 -50 0 1 {name=p70 sig_type=std_logic lab=b_pass_n}
C {devices/lab_pin.sym} 1720 50 0 1 {name=p71 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1840 0 0 1 {name=p72 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1960 -600 0 0 {name=p73 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 2020 -650 0 1 {name=p74 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2020 -550 0 1 {name=p75 sig_type=std_logic lab=b_swap_p}
C {devices/lab_pin.sym} 2140 -600 0 1 {name=p76 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1960 -400 0 0 {name=p77 sig_type=std_logic lab=cbar}
C {devices/lab_pin.sym} 2020 -450 0 1 {name=p78 sig_type=std_logic lab=b_swap_p}
C {devices/lab_pin.sym} 2020 -350 0 1 {name=p79 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 2140 -400 0 1 {name=p80 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1960 -200 0 0 {name=p81 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 2020 -250 0 1 {name=p82 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 2020 -150 0 1 {name=p83 sig_type=std_logic lab=b_swap_n}
C {devices/lab_pin.sym} 2140 -200 0 1 {name=p84 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1960 0 0 0 {name=p85 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 2020 -50 0 1 {name=p86 sig_type=std_logic lab=b_swap_n}
C {devices/lab_pin.sym} 2020 50 0 1 {name=p87 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2140 0 0 1 {name=p88 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2260 -400 0 0 {name=p89 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 2320 -450 0 1 {name=p90 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2320 -350 0 1 {name=p91 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 2440 -400 0 1 {name=p92 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2260 -200 0 0 {name=p93 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 2320 -250 0 1 {name=p94 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 2320 -150 0 1 {name=p95 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2440 -200 0 1 {name=p96 sig_type=std_logic lab=VGND}
C {devices/ipin.sym} -300 -700 0 0 {name=p101 lab=A}
C {devices/ipin.sym} -300 -660 0 0 {name=p102 lab=B}
C {devices/ipin.sym} -300 -620 0 0 {name=p103 lab=C}
C {devices/opin.sym} -300 -580 0 0 {name=p104 lab=YA}
C {devices/opin.sym} -300 -540 0 0 {name=p105 lab=YB}
C {devices/iopin.sym} -300 -500 0 0 {name=p106 lab=VPWR}
C {devices/iopin.sym} -300 -460 0 0 {name=p107 lab=VGND}
T {mux a, pass leg (A)} -60 -720 0 0 0.3 0.3 {}
T {mux a, swap leg (B)} 240 -720 0 0 0.3 0.3 {}
T {output YA} 560 -520 0 0 0.3 0.3 {}
T {C inverter, two fingers} 960 -520 0 0 0.3 0.3 {}
T {mux b, pass leg (B)} 1640 -720 0 0 0.3 0.3 {}
T {mux b, swap leg (A)} 1940 -720 0 0 0.3 0.3 {}
T {output YB} 2260 -520 0 0 0.3 0.3 {}
