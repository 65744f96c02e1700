v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Window driver} -400 -480 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=window}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=win_en}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=vwl}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=win}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP1 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l2 lab=gate_n}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 lab=window}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {sized for equal delays} 70 -310 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MP2 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l6 lab=gate_n}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l7 lab=win_en}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 lab=gate_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=window}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 lab=stack}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
T {series pair} 70 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN2 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l13 lab=stack}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 lab=win_en}
C {devices/lab_pin.sym} 20 230 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=MP3 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l18 lab=drive}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l19 lab=gate_n}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l20 lab=vdd}
T {drives 45 fF of gates} 770 -310 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MN3 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l21 lab=drive}
C {devices/lab_pin.sym} 680 0 0 0 {name=l22 lab=gate_n}
C {devices/lab_pin.sym} 720 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 720 0 0 1 {name=l24 lab=vss}
T {fast closing edge} 770 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MP4 L=0.15 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l26 lab=win}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l27 lab=drive}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l28 lab=vdd}
T {win rise under 100 ps} 1270 -310 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MN4 L=0.15 W=16 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l29 lab=win}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l30 lab=drive}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l31 lab=vwl}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l32 lab=vss}
T {LVT 60 Ohm, 16 um for the supply row} 1270 -10 0 0 0.3 0.3 {}
