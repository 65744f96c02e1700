v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Level buffer} -400 -480 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vwl}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=pbias}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=MT1 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l2 lab=tail}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l3 lab=pbias}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 lab=vdd}
T {four tail units, 2 uA} 70 -610 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -600 0 0 {name=MT2 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l6 lab=tail}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l7 lab=pbias}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -600 0 0 {name=MT3 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -630 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 620 -570 0 1 {name=l10 lab=tail}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l11 lab=pbias}
C {devices/lab_pin.sym} 620 -600 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -600 0 0 {name=MT4 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -630 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 920 -570 0 1 {name=l14 lab=tail}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l15 lab=pbias}
C {devices/lab_pin.sym} 920 -600 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MP1 L=2 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l25 lab=tail}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l26 lab=mirror}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l27 lab=vin}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l28 lab=vdd}
T {LVT W/L 8, input to 0.8 V} 70 -310 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=MP2 L=2 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l29 lab=tail}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l30 lab=vwl}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l31 lab=vwl}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l32 lab=vdd}
T {matches MP1} 470 -310 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l33 lab=mirror}
C {devices/lab_pin.sym} -20 0 0 0 {name=l34 lab=mirror}
C {devices/lab_pin.sym} 20 30 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l36 lab=vss}
T {L=4 mirror, low Vgs} 70 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN2 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l37 lab=vwl}
C {devices/lab_pin.sym} 380 0 0 0 {name=l38 lab=mirror}
C {devices/lab_pin.sym} 420 30 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l40 lab=vss}
T {1:7, stiff against the window charge} 470 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MN3 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l41 lab=vwl}
C {devices/lab_pin.sym} 680 0 0 0 {name=l42 lab=mirror}
C {devices/lab_pin.sym} 720 30 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 720 0 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN4 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l45 lab=vwl}
C {devices/lab_pin.sym} 980 0 0 0 {name=l46 lab=mirror}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MN5 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l51 lab=vwl}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l52 lab=mirror}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MN6 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l55 lab=vwl}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l56 lab=mirror}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=MN7 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l59 lab=vwl}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l60 lab=mirror}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MN8 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l63 lab=vwl}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l64 lab=mirror}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=25 spiceprefix=X}
C {devices/lab_pin.sym} 2600 -30 0 1 {name=l49 lab=vwl}
C {devices/lab_pin.sym} 2600 30 0 1 {name=l50 lab=vss}
T {45 pF, 3 mV window ripple} 2640 -10 0 0 0.3 0.3 {}
