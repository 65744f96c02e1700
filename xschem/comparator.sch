v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator} 0 -280 0 0 0.5 0.5 {}
C {devices/ipin.sym} 0 -200 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 0 -180 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} 0 -160 0 0 {name=p3 lab=clk}
C {devices/opin.sym} 0 -140 0 0 {name=p4 lab=outp}
C {devices/opin.sym} 0 -120 0 0 {name=p5 lab=outn}
C {devices/iopin.sym} 0 -100 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 0 -80 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 0 0 0 {name=MCKP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -30 0 1 {name=p8 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=p9 lab=clk}
C {devices/lab_pin.sym} 220 30 0 1 {name=p10 lab=clkb}
C {devices/lab_pin.sym} 220 0 0 1 {name=p11 lab=vdd}
T {hvt, low leakage when hot} 250 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 140 0 0 {name=MCKN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 110 0 1 {name=p12 lab=clkb}
C {devices/lab_pin.sym} 180 140 0 0 {name=p13 lab=clk}
C {devices/lab_pin.sym} 220 170 0 1 {name=p14 lab=vss}
C {devices/lab_pin.sym} 220 140 0 1 {name=p15 lab=vss}
T {drives about 30 fF clkb} 250 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 420 0 0 0 {name=MTAIL L=0.15 W=16 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 -30 0 1 {name=p16 lab=vdd}
C {devices/lab_pin.sym} 400 0 0 0 {name=p17 lab=clkb}
C {devices/lab_pin.sym} 440 30 0 1 {name=p18 lab=tail}
C {devices/lab_pin.sym} 440 0 0 1 {name=p19 lab=vdd}
T {wide, tail stays near vdd} 470 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 0 0 0 {name=MINP L=1 W=140 nf=14 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 -30 0 1 {name=p20 lab=tail}
C {devices/lab_pin.sym} 620 0 0 0 {name=p21 lab=inp}
C {devices/lab_pin.sym} 660 30 0 1 {name=p22 lab=xp}
C {devices/lab_pin.sym} 660 0 0 1 {name=p23 lab=vdd}
T {140 um2 for offset, lvt for 1.0 V} 690 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 0 0 0 {name=MINN L=1 W=140 nf=14 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 -30 0 1 {name=p24 lab=tail}
C {devices/lab_pin.sym} 840 0 0 0 {name=p25 lab=inn}
C {devices/lab_pin.sym} 880 30 0 1 {name=p26 lab=xn}
C {devices/lab_pin.sym} 880 0 0 1 {name=p27 lab=vdd}
T {140 um2 for offset, lvt for 1.0 V} 910 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 140 0 0 {name=MXP L=1 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 110 0 1 {name=p28 lab=xp}
C {devices/lab_pin.sym} 620 140 0 0 {name=p29 lab=decide_p}
C {devices/lab_pin.sym} 660 170 0 1 {name=p30 lab=decide_n}
C {devices/lab_pin.sym} 660 140 0 1 {name=p31 lab=vdd}
T {16 um2, small offset share} 690 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 140 0 0 {name=MXN L=1 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 110 0 1 {name=p32 lab=xn}
C {devices/lab_pin.sym} 840 140 0 0 {name=p33 lab=decide_n}
C {devices/lab_pin.sym} 880 170 0 1 {name=p34 lab=decide_p}
C {devices/lab_pin.sym} 880 140 0 1 {name=p35 lab=vdd}
T {16 um2, small offset share} 910 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 280 0 0 {name=MLP L=0.5 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 250 0 1 {name=p36 lab=decide_n}
C {devices/lab_pin.sym} 620 280 0 0 {name=p37 lab=decide_p}
C {devices/lab_pin.sym} 660 310 0 1 {name=p38 lab=vss}
C {devices/lab_pin.sym} 660 280 0 1 {name=p39 lab=vss}
T {strong, loser stays below 0.8 V} 690 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 280 0 0 {name=MLN L=0.5 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 250 0 1 {name=p40 lab=decide_p}
C {devices/lab_pin.sym} 840 280 0 0 {name=p41 lab=decide_n}
C {devices/lab_pin.sym} 880 310 0 1 {name=p42 lab=vss}
C {devices/lab_pin.sym} 880 280 0 1 {name=p43 lab=vss}
T {strong, loser stays below 0.8 V} 910 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MRXP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=p44 lab=xp}
C {devices/lab_pin.sym} 1060 0 0 0 {name=p45 lab=clkb}
C {devices/lab_pin.sym} 1100 30 0 1 {name=p46 lab=vss}
C {devices/lab_pin.sym} 1100 0 0 1 {name=p47 lab=vss}
T {minimum reset} 1130 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MRXN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=p48 lab=xn}
C {devices/lab_pin.sym} 1280 0 0 0 {name=p49 lab=clkb}
C {devices/lab_pin.sym} 1320 30 0 1 {name=p50 lab=vss}
C {devices/lab_pin.sym} 1320 0 0 1 {name=p51 lab=vss}
T {minimum reset} 1350 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 140 0 0 {name=MRDN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 110 0 1 {name=p52 lab=decide_n}
C {devices/lab_pin.sym} 1060 140 0 0 {name=p53 lab=clkb}
C {devices/lab_pin.sym} 1100 170 0 1 {name=p54 lab=vss}
C {devices/lab_pin.sym} 1100 140 0 1 {name=p55 lab=vss}
T {minimum reset} 1130 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 140 0 0 {name=MRDP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 110 0 1 {name=p56 lab=decide_p}
C {devices/lab_pin.sym} 1280 140 0 0 {name=p57 lab=clkb}
C {devices/lab_pin.sym} 1320 170 0 1 {name=p58 lab=vss}
C {devices/lab_pin.sym} 1320 140 0 1 {name=p59 lab=vss}
T {minimum reset} 1350 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 280 0 0 {name=MSP L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 250 0 1 {name=p60 lab=vdd}
C {devices/lab_pin.sym} 1060 280 0 0 {name=p61 lab=decide_p}
C {devices/lab_pin.sym} 1100 310 0 1 {name=p62 lab=set_b}
C {devices/lab_pin.sym} 1100 280 0 1 {name=p63 lab=vdd}
T {long lvt, trips near 1 V} 1130 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 420 0 0 {name=MSN L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 390 0 1 {name=p64 lab=set_b}
C {devices/lab_pin.sym} 1060 420 0 0 {name=p65 lab=decide_p}
C {devices/lab_pin.sym} 1100 450 0 1 {name=p66 lab=vss}
C {devices/lab_pin.sym} 1100 420 0 1 {name=p67 lab=vss}
T {weak, trips above latch midpoint} 1130 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 280 0 0 {name=MRP L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 250 0 1 {name=p68 lab=vdd}
C {devices/lab_pin.sym} 1280 280 0 0 {name=p69 lab=decide_n}
C {devices/lab_pin.sym} 1320 310 0 1 {name=p70 lab=reset_b}
C {devices/lab_pin.sym} 1320 280 0 1 {name=p71 lab=vdd}
T {long lvt, trips near 1 V} 1350 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 420 0 0 {name=MRN L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 390 0 1 {name=p72 lab=reset_b}
C {devices/lab_pin.sym} 1280 420 0 0 {name=p73 lab=decide_n}
C {devices/lab_pin.sym} 1320 450 0 1 {name=p74 lab=vss}
C {devices/lab_pin.sym} 1320 420 0 1 {name=p75 lab=vss}
T {weak, trips above latch midpoint} 1350 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1520 0 0 0 {name=MHP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1540 -30 0 1 {name=p76 lab=vdd}
C {devices/lab_pin.sym} 1500 0 0 0 {name=p77 lab=set_b}
C {devices/lab_pin.sym} 1540 30 0 1 {name=p78 lab=hold_p}
C {devices/lab_pin.sym} 1540 0 0 1 {name=p79 lab=vdd}
T {hvt minimum latch} 1570 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1520 140 0 0 {name=MHP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1540 110 0 1 {name=p80 lab=vdd}
C {devices/lab_pin.sym} 1500 140 0 0 {name=p81 lab=hold_n}
C {devices/lab_pin.sym} 1540 170 0 1 {name=p82 lab=hold_p}
C {devices/lab_pin.sym} 1540 140 0 1 {name=p83 lab=vdd}
T {hvt minimum latch} 1570 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 280 0 0 {name=MHP3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1540 250 0 1 {name=p84 lab=hold_p}
C {devices/lab_pin.sym} 1500 280 0 0 {name=p85 lab=set_b}
C {devices/lab_pin.sym} 1540 310 0 1 {name=p86 lab=hp_mid}
C {devices/lab_pin.sym} 1540 280 0 1 {name=p87 lab=vss}
T {minimum latch} 1570 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 420 0 0 {name=MHP4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1540 390 0 1 {name=p88 lab=hp_mid}
C {devices/lab_pin.sym} 1500 420 0 0 {name=p89 lab=hold_n}
C {devices/lab_pin.sym} 1540 450 0 1 {name=p90 lab=vss}
C {devices/lab_pin.sym} 1540 420 0 1 {name=p91 lab=vss}
T {minimum latch} 1570 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1740 0 0 0 {name=MHN1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1760 -30 0 1 {name=p92 lab=vdd}
C {devices/lab_pin.sym} 1720 0 0 0 {name=p93 lab=reset_b}
C {devices/lab_pin.sym} 1760 30 0 1 {name=p94 lab=hold_n}
C {devices/lab_pin.sym} 1760 0 0 1 {name=p95 lab=vdd}
T {hvt minimum latch} 1790 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1740 140 0 0 {name=MHN2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1760 110 0 1 {name=p96 lab=vdd}
C {devices/lab_pin.sym} 1720 140 0 0 {name=p97 lab=hold_p}
C {devices/lab_pin.sym} 1760 170 0 1 {name=p98 lab=hold_n}
C {devices/lab_pin.sym} 1760 140 0 1 {name=p99 lab=vdd}
T {hvt minimum latch} 1790 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 280 0 0 {name=MHN3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1760 250 0 1 {name=p100 lab=hold_n}
C {devices/lab_pin.sym} 1720 280 0 0 {name=p101 lab=reset_b}
C {devices/lab_pin.sym} 1760 310 0 1 {name=p102 lab=hn_mid}
C {devices/lab_pin.sym} 1760 280 0 1 {name=p103 lab=vss}
T {minimum latch} 1790 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 420 0 0 {name=MHN4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1760 390 0 1 {name=p104 lab=hn_mid}
C {devices/lab_pin.sym} 1720 420 0 0 {name=p105 lab=hold_p}
C {devices/lab_pin.sym} 1760 450 0 1 {name=p106 lab=vss}
C {devices/lab_pin.sym} 1760 420 0 1 {name=p107 lab=vss}
T {minimum latch} 1790 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1960 0 0 0 {name=MOPP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1980 -30 0 1 {name=p108 lab=vdd}
C {devices/lab_pin.sym} 1940 0 0 0 {name=p109 lab=hold_n}
C {devices/lab_pin.sym} 1980 30 0 1 {name=p110 lab=outp}
C {devices/lab_pin.sym} 1980 0 0 1 {name=p111 lab=vdd}
T {drives a kit buffer} 2010 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 140 0 0 {name=MOPN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1980 110 0 1 {name=p112 lab=outp}
C {devices/lab_pin.sym} 1940 140 0 0 {name=p113 lab=hold_n}
C {devices/lab_pin.sym} 1980 170 0 1 {name=p114 lab=vss}
C {devices/lab_pin.sym} 1980 140 0 1 {name=p115 lab=vss}
T {drives a kit buffer} 2010 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2180 0 0 0 {name=MONP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2200 -30 0 1 {name=p116 lab=vdd}
C {devices/lab_pin.sym} 2160 0 0 0 {name=p117 lab=hold_p}
C {devices/lab_pin.sym} 2200 30 0 1 {name=p118 lab=outn}
C {devices/lab_pin.sym} 2200 0 0 1 {name=p119 lab=vdd}
T {drives a kit buffer} 2230 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 140 0 0 {name=MONN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2200 110 0 1 {name=p120 lab=outn}
C {devices/lab_pin.sym} 2160 140 0 0 {name=p121 lab=hold_p}
C {devices/lab_pin.sym} 2200 170 0 1 {name=p122 lab=vss}
C {devices/lab_pin.sym} 2200 140 0 1 {name=p123 lab=vss}
T {drives a kit buffer} 2230 90 0 0 0.2 0.2 {}
