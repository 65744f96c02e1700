v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=col}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=ref_out}
C {devices/iopin.sym} -400 -160 0 0 {name=p3 lab=nbias}
C {devices/iopin.sym} -400 -140 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=col}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=nbias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
T {column sink, copies the bias diode} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=M2 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l9 lab=ref_out}
C {devices/lab_pin.sym} 230 0 0 0 {name=l10 lab=nbias}
C {devices/lab_pin.sym} 270 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 270 0 0 1 {name=l12 lab=vss}
T {reference sink, matched to M1} 190 45 0 0 0.2 0.2 {}
