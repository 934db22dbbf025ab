v {xschem version=3.4.5 file_version=1.2}
G {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNXL
L=0.15
W=0.5
nf=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNXR
L=0.15
W=0.5
nf=1
model=nfet_01v8
spiceprefix=X
}
C {devices/ipin.sym} -100 0 0 0 {name=p1 lab=EN}
