v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p13 lab=vref}
C {devices/iopin.sym} -400 -180 0 0 {name=p14 lab=rst}
C {devices/iopin.sym} -400 -160 0 0 {name=p15 lab=ref_out}
C {devices/iopin.sym} -400 -140 0 0 {name=p16 lab=vdd}
C {devices/iopin.sym} -400 -120 0 0 {name=p17 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 0 0 0 {name=M4 L=0.5 W=0.42 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l18 lab=vref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l19 lab=rst}
C {devices/lab_pin.sym} 20 30 0 1 {name=l20 lab=store}
C {devices/lab_pin.sym} 20 0 0 1 {name=l21 lab=vss}
T {replica native switch, same release error} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=MC6 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 230 0 0 0 {name=l23 lab=store}
C {devices/lab_pin.sym} 270 30 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} 270 0 0 1 {name=l25 lab=vss}
T {replica counter, as the pixel's store} 190 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=M7a L=3 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 480 0 0 0 {name=l27 lab=store}
C {devices/lab_pin.sym} 520 30 0 1 {name=l28 lab=follower}
C {devices/lab_pin.sym} 520 0 0 1 {name=l29 lab=vss}
T {replica follower, two 2 um devices as extracted from the pixel} 440 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=M7b L=3 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l63 lab=store}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l64 lab=follower}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l65 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=M8 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 770 -30 0 1 {name=l30 lab=follower}
C {devices/lab_pin.sym} 730 0 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 770 30 0 1 {name=l32 lab=ref_out}
C {devices/lab_pin.sym} 770 0 0 1 {name=l33 lab=vss}
T {select, always on, as pixel} 690 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MJ1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} -20 300 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 330 0 1 {name=l36 lab=ref_out}
C {devices/lab_pin.sym} 20 300 0 1 {name=l37 lab=vss}
T {off select junction} -60 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 300 0 0 {name=MJ2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 270 270 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 230 300 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 270 330 0 1 {name=l40 lab=ref_out}
C {devices/lab_pin.sym} 270 300 0 1 {name=l41 lab=vss}
T {off select junction} 190 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MJ3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 270 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 480 300 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 520 330 0 1 {name=l44 lab=ref_out}
C {devices/lab_pin.sym} 520 300 0 1 {name=l45 lab=vss}
T {off select junction} 440 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 300 0 0 {name=MJ4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 770 270 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 730 300 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 770 330 0 1 {name=l48 lab=ref_out}
C {devices/lab_pin.sym} 770 300 0 1 {name=l49 lab=vss}
T {off select junction} 690 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MJ5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 980 300 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l52 lab=ref_out}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l53 lab=vss}
T {off select junction} 940 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 300 0 0 {name=MJ6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1270 270 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1230 300 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1270 330 0 1 {name=l56 lab=ref_out}
C {devices/lab_pin.sym} 1270 300 0 1 {name=l57 lab=vss}
T {off select junction} 1190 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MJ7 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l60 lab=ref_out}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l61 lab=vss}
T {off select junction} 1440 345 0 0 0.2 0.2 {}
