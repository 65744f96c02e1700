v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=anode}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=vq}
C {devices/iopin.sym} -400 -160 0 0 {name=p3 lab=win}
C {devices/iopin.sym} -400 -140 0 0 {name=p4 lab=rst}
C {devices/iopin.sym} -400 -120 0 0 {name=p5 lab=sel}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=vrst}
C {devices/iopin.sym} -400 -80 0 0 {name=p7 lab=col}
C {devices/iopin.sym} -400 -60 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 -40 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l10 lab=anode}
C {devices/lab_pin.sym} -20 0 0 0 {name=l11 lab=vq}
C {devices/lab_pin.sym} 20 30 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l13 lab=vss}
T {quench, recharges in 45 ns} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 0 0 0 {name=MC2 L=3 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l14 lab=node2}
C {devices/lab_pin.sym} 230 0 0 0 {name=l15 lab=anode}
C {devices/lab_pin.sym} 270 30 0 1 {name=l16 lab=node2}
C {devices/lab_pin.sym} 270 0 0 1 {name=l17 lab=vss}
T {high-pass capacitor, 100 fF against M5's gate load} 190 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=M3 L=0.3 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l18 lab=node2}
C {devices/lab_pin.sym} 480 0 0 0 {name=l19 lab=node3}
C {devices/lab_pin.sym} 520 30 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 520 0 0 1 {name=l21 lab=vss}
T {high-pass resistor, wide for a sharp pulse end} 440 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 0 0 0 {name=M9 L=2 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 770 -30 0 1 {name=l22 lab=anode}
C {devices/lab_pin.sym} 730 0 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 770 30 0 1 {name=l24 lab=node3}
C {devices/lab_pin.sym} 770 0 0 1 {name=l25 lab=vss}
T {delay resistor, 2 um long for a 0.4 ns plateau} 690 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MC10 L=1.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 980 0 0 0 {name=l27 lab=node3}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l29 lab=vss}
T {delay capacitor, LVT so it inverts before M3 turns on} 940 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 0 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1270 -30 0 1 {name=l30 lab=node2}
C {devices/lab_pin.sym} 1230 0 0 0 {name=l31 lab=win}
C {devices/lab_pin.sym} 1270 30 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 1270 0 0 1 {name=l33 lab=vss}
T {keeper, grounds node2 while the window is shut} 1190 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M5 L=3.4 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 1 {name=l34 lab=store}
C {devices/lab_pin.sym} -20 300 0 0 {name=l35 lab=node2}
C {devices/lab_pin.sym} 20 330 0 1 {name=l36 lab=win}
C {devices/lab_pin.sym} 20 300 0 1 {name=l37 lab=vss}
T {gating, long for 3 mV threshold sigma} -60 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 300 0 0 {name=MC6 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 270 270 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 230 300 0 0 {name=l39 lab=store}
C {devices/lab_pin.sym} 270 330 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 270 300 0 1 {name=l41 lab=vss}
T {counter, 17 fF in inversion} 190 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 500 300 0 0 {name=M4 L=0.5 W=0.42 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 270 0 1 {name=l42 lab=vrst}
C {devices/lab_pin.sym} 480 300 0 0 {name=l43 lab=rst}
C {devices/lab_pin.sym} 520 330 0 1 {name=l44 lab=store}
C {devices/lab_pin.sym} 520 300 0 1 {name=l45 lab=vss}
T {native reset, no threshold loss} 440 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 300 0 0 {name=M7 L=3 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 770 270 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 730 300 0 0 {name=l47 lab=store}
C {devices/lab_pin.sym} 770 330 0 1 {name=l48 lab=follower}
C {devices/lab_pin.sym} 770 300 0 1 {name=l49 lab=vss}
T {follower, 12 um2 for offset} 690 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=M8 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l50 lab=follower}
C {devices/lab_pin.sym} 980 300 0 0 {name=l51 lab=sel}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l52 lab=col}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l53 lab=vss}
T {row select, long for low leakage while off} 940 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 300 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1270 270 0 1 {name=l54 lab=node2}
C {devices/lab_pin.sym} 1230 300 0 0 {name=l55 lab=sel}
C {devices/lab_pin.sym} 1270 330 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 1270 300 0 1 {name=l57 lab=vss}
T {select keeper, no count while the pixel is read} 1190 345 0 0 0.2 0.2 {}
