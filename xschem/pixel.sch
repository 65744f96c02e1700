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
C {devices/iopin.sym} -400 -60 0 0 {name=p8 lab=preset}
C {devices/iopin.sym} -400 -40 0 0 {name=p9 lab=transfer}
C {devices/iopin.sym} -400 -20 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -400 0 0 0 {name=p11 lab=vss}
T {Each count takes the bucket's charge between vwl and the transfer cut-off from the store.} -400 -260 0 0 0.25 0.25 {}
T {MC2 sits in an isolated p-well inside a deep n-well at vdd, its body tied to node2.} -400 -235 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l12 lab=anode}
C {devices/lab_pin.sym} -20 0 0 0 {name=l13 lab=vq}
C {devices/lab_pin.sym} 20 30 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l15 lab=vss}
T {quench, recharges in 45 ns} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 0 0 0 {name=MC2 L=0.5 W=24 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l16 lab=node2}
C {devices/lab_pin.sym} 230 0 0 0 {name=l17 lab=anode}
C {devices/lab_pin.sym} 270 30 0 1 {name=l18 lab=node2}
C {devices/lab_pin.sym} 270 0 0 1 {name=l19 lab=node2}
T {high-pass capacitor in its own p-well on node2, no body effect} 190 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=M3 L=0.35 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l20 lab=node2}
C {devices/lab_pin.sym} 480 0 0 0 {name=l21 lab=node3}
C {devices/lab_pin.sym} 520 30 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 520 0 0 1 {name=l23 lab=vss}
T {high-pass resistor, wide for a sharp pulse end} 440 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 0 0 0 {name=M9 L=1 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 770 -30 0 1 {name=l24 lab=anode}
C {devices/lab_pin.sym} 730 0 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 770 30 0 1 {name=l26 lab=node3}
C {devices/lab_pin.sym} 770 0 0 1 {name=l27 lab=vss}
T {delay resistor, 0.5 ns pulse at node2} 690 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MC10 L=1.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 980 0 0 0 {name=l29 lab=node3}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l31 lab=vss}
T {delay capacitor} 940 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 0 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1270 -30 0 1 {name=l32 lab=node2}
C {devices/lab_pin.sym} 1230 0 0 0 {name=l33 lab=win}
C {devices/lab_pin.sym} 1270 30 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1270 0 0 1 {name=l35 lab=vss}
T {keeper, grounds node2 while the window is shut} 1190 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M5 L=0.35 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 1 {name=l36 lab=bucket}
C {devices/lab_pin.sym} -20 300 0 0 {name=l37 lab=node2}
C {devices/lab_pin.sym} 20 330 0 1 {name=l38 lab=win}
C {devices/lab_pin.sym} 20 300 0 1 {name=l39 lab=vss}
T {gate switch, empties the bucket to vwl} -60 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 300 0 0 {name=C16 model=cap_mim_m3_1 W=1.9 L=1.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 270 0 1 {name=l40 lab=bucket}
C {devices/lab_pin.sym} 250 330 0 1 {name=l41 lab=vss}
T {bucket, 7.2 fF, sets the step} 190 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 270 0 1 {name=l42 lab=fill}
C {devices/lab_pin.sym} 480 300 0 0 {name=l43 lab=win}
C {devices/lab_pin.sym} 520 330 0 1 {name=l44 lab=bucket}
C {devices/lab_pin.sym} 520 300 0 1 {name=l45 lab=vss}
T {bucket gate, shut while the window is open} 440 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 300 0 0 {name=M13 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 770 270 0 1 {name=l46 lab=store}
C {devices/lab_pin.sym} 730 300 0 0 {name=l47 lab=transfer}
C {devices/lab_pin.sym} 770 330 0 1 {name=l48 lab=fill}
C {devices/lab_pin.sym} 770 300 0 1 {name=l49 lab=vss}
T {transfer, refills the bucket to its cut-off} 690 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MC17 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l50 lab=fill}
C {devices/lab_pin.sym} 980 300 0 0 {name=l51 lab=vrst}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l52 lab=fill}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l53 lab=vss}
T {holds fill above cut-off through the window edge} 940 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1250 300 0 0 {name=M15 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1270 270 0 1 {name=l54 lab=vq}
C {devices/lab_pin.sym} 1230 300 0 0 {name=l55 lab=preset}
C {devices/lab_pin.sym} 1270 330 0 1 {name=l56 lab=fill}
C {devices/lab_pin.sym} 1270 300 0 1 {name=l57 lab=vss}
T {preset, LVT to reach vq from a 1.7 V gate} 1190 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MC6 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} -20 600 0 0 {name=l59 lab=store}
C {devices/lab_pin.sym} 20 630 0 1 {name=l60 lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l61 lab=vss}
T {counter, 135 fF in inversion} -60 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 250 600 0 0 {name=M4 L=0.5 W=0.42 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 270 570 0 1 {name=l62 lab=vrst}
C {devices/lab_pin.sym} 230 600 0 0 {name=l63 lab=rst}
C {devices/lab_pin.sym} 270 630 0 1 {name=l64 lab=store}
C {devices/lab_pin.sym} 270 600 0 1 {name=l65 lab=vss}
T {native reset, no threshold loss} 190 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 600 0 0 {name=M7 L=3 W=4 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 570 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 480 600 0 0 {name=l67 lab=store}
C {devices/lab_pin.sym} 520 630 0 1 {name=l68 lab=follower}
C {devices/lab_pin.sym} 520 600 0 1 {name=l69 lab=vss}
T {follower, 12 um2 for offset} 440 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 600 0 0 {name=M8 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 770 570 0 1 {name=l70 lab=follower}
C {devices/lab_pin.sym} 730 600 0 0 {name=l71 lab=sel}
C {devices/lab_pin.sym} 770 630 0 1 {name=l72 lab=col}
C {devices/lab_pin.sym} 770 600 0 1 {name=l73 lab=vss}
T {row select, long for low leakage while off} 690 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l74 lab=node2}
C {devices/lab_pin.sym} 980 600 0 0 {name=l75 lab=sel}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l76 lab=vss}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l77 lab=vss}
T {select keeper, no count while the pixel is read} 940 645 0 0 0.2 0.2 {}
