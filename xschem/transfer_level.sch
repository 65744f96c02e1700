v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vtransfer}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=pbias}
C {devices/iopin.sym} -400 -160 0 0 {name=p3 lab=transfer}
C {devices/iopin.sym} -400 -140 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -120 0 0 {name=p5 lab=vss}
T {The replica runs each finger at the current that ends a pixel's refill,} -400 -260 0 0 0.25 0.25 {}
T {so the bucket's cut-off sits at vtransfer over temperature and process.} -400 -235 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1 L=4 W=0.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l7 lab=pbias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l8 lab=transfer}
C {devices/lab_pin.sym} 20 0 0 1 {name=l9 lab=vdd}
T {source, a fifth of the bias diode, 100 nA} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=MR1 L=0.5 W=20 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l10 lab=transfer}
C {devices/lab_pin.sym} 230 0 0 0 {name=l11 lab=transfer}
C {devices/lab_pin.sym} 270 30 0 1 {name=l12 lab=vtransfer}
C {devices/lab_pin.sym} 270 0 0 1 {name=l13 lab=vss}
T {replica, 20 transfer fingers at 5 nA each} 190 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MC1 L=12 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 480 0 0 0 {name=l15 lab=transfer}
C {devices/lab_pin.sym} 520 30 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 520 0 0 1 {name=l17 lab=vss}
T {decoupling, 1 pF} 440 45 0 0 0.2 0.2 {}
