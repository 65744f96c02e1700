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
T {Each sink is two W=0.5 L=8 fingers, as the bias diode, so that the pair is drawn A B B A between dummies.} -400 -260 0 0 0.25 0.25 {}
T {Separate instances, so that every finger takes its own mismatch draw.} -400 -235 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1a L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=col}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=nbias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
T {col finger, outer A below, split for A B B A} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=M2a L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l9 lab=ref_out}
C {devices/lab_pin.sym} 230 0 0 0 {name=l10 lab=nbias}
C {devices/lab_pin.sym} 270 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 270 0 0 1 {name=l12 lab=vss}
T {ref_out finger, inner B below, split for A B B A} 190 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M2b L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l13 lab=ref_out}
C {devices/lab_pin.sym} 480 0 0 0 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 520 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 520 0 0 1 {name=l16 lab=vss}
T {ref_out finger, inner B above, split for A B B A} 440 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=M1b L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 770 -30 0 1 {name=l17 lab=col}
C {devices/lab_pin.sym} 730 0 0 0 {name=l18 lab=nbias}
C {devices/lab_pin.sym} 770 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 770 0 0 1 {name=l20 lab=vss}
T {col finger, outer A above, split for A B B A} 690 45 0 0 0.2 0.2 {}
