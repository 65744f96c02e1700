v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trim string} -400 -480 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vtrim_hi}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vtrim_lo}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=code4}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=code3}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=code2}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=code1}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=code0}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=tap}
C {devices/iopin.sym} -400 -240 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 -220 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1200 0 0 {name=MPI0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -1230 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -1170 0 1 {name=l2 lab=code0_b}
C {devices/lab_pin.sym} -20 -1200 0 0 {name=l3 lab=code0}
C {devices/lab_pin.sym} 20 -1200 0 1 {name=l4 lab=vdd}
T {minimum, static} 70 -1210 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1000 0 0 {name=MNI0 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -1030 0 1 {name=l5 lab=code0_b}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l6 lab=code0}
C {devices/lab_pin.sym} 20 -970 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -1000 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1200 0 0 {name=MPI1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -1230 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 320 -1170 0 1 {name=l10 lab=code1_b}
C {devices/lab_pin.sym} 280 -1200 0 0 {name=l11 lab=code1}
C {devices/lab_pin.sym} 320 -1200 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -1000 0 0 {name=MNI1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -1030 0 1 {name=l13 lab=code1_b}
C {devices/lab_pin.sym} 280 -1000 0 0 {name=l14 lab=code1}
C {devices/lab_pin.sym} 320 -970 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 -1000 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -1200 0 0 {name=MPI2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -1230 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 620 -1170 0 1 {name=l18 lab=code2_b}
C {devices/lab_pin.sym} 580 -1200 0 0 {name=l19 lab=code2}
C {devices/lab_pin.sym} 620 -1200 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1000 0 0 {name=MNI2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -1030 0 1 {name=l21 lab=code2_b}
C {devices/lab_pin.sym} 580 -1000 0 0 {name=l22 lab=code2}
C {devices/lab_pin.sym} 620 -970 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 620 -1000 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -1200 0 0 {name=MPI3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -1230 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 920 -1170 0 1 {name=l26 lab=code3_b}
C {devices/lab_pin.sym} 880 -1200 0 0 {name=l27 lab=code3}
C {devices/lab_pin.sym} 920 -1200 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -1000 0 0 {name=MNI3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -1030 0 1 {name=l29 lab=code3_b}
C {devices/lab_pin.sym} 880 -1000 0 0 {name=l30 lab=code3}
C {devices/lab_pin.sym} 920 -970 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 920 -1000 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1200 0 0 {name=MPI4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -1230 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1220 -1170 0 1 {name=l34 lab=code4_b}
C {devices/lab_pin.sym} 1180 -1200 0 0 {name=l35 lab=code4}
C {devices/lab_pin.sym} 1220 -1200 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -1000 0 0 {name=MNI4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -1030 0 1 {name=l37 lab=code4_b}
C {devices/lab_pin.sym} 1180 -1000 0 0 {name=l38 lab=code4}
C {devices/lab_pin.sym} 1220 -970 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1220 -1000 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l41 lab=vtrim_hi}
C {devices/lab_pin.sym} 0 30 0 1 {name=l42 lab=t1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l43 lab=vss}
T {11 kOhm, string under 1 uA} 40 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R2 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 1 {name=l44 lab=t1}
C {devices/lab_pin.sym} 0 230 0 1 {name=l45 lab=t2}
C {devices/lab_pin.sym} -20 200 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R3 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 370 0 1 {name=l47 lab=t2}
C {devices/lab_pin.sym} 0 430 0 1 {name=l48 lab=t3}
C {devices/lab_pin.sym} -20 400 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R4 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 1 {name=l50 lab=t3}
C {devices/lab_pin.sym} 0 630 0 1 {name=l51 lab=t4}
C {devices/lab_pin.sym} -20 600 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=R5 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 770 0 1 {name=l53 lab=t4}
C {devices/lab_pin.sym} 0 830 0 1 {name=l54 lab=t5}
C {devices/lab_pin.sym} -20 800 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1000 0 0 {name=R6 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 970 0 1 {name=l56 lab=t5}
C {devices/lab_pin.sym} 0 1030 0 1 {name=l57 lab=t6}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=R7 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l59 lab=t6}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l60 lab=t7}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1400 0 0 {name=R8 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1370 0 1 {name=l62 lab=t7}
C {devices/lab_pin.sym} 0 1430 0 1 {name=l63 lab=t8}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1600 0 0 {name=R9 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1570 0 1 {name=l65 lab=t8}
C {devices/lab_pin.sym} 0 1630 0 1 {name=l66 lab=t9}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1800 0 0 {name=R10 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1770 0 1 {name=l68 lab=t9}
C {devices/lab_pin.sym} 0 1830 0 1 {name=l69 lab=t10}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 2000 0 0 {name=R11 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1970 0 1 {name=l71 lab=t10}
C {devices/lab_pin.sym} 0 2030 0 1 {name=l72 lab=t11}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 2200 0 0 {name=R12 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2170 0 1 {name=l74 lab=t11}
C {devices/lab_pin.sym} 0 2230 0 1 {name=l75 lab=t12}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 2400 0 0 {name=R13 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2370 0 1 {name=l77 lab=t12}
C {devices/lab_pin.sym} 0 2430 0 1 {name=l78 lab=t13}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 2600 0 0 {name=R14 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2570 0 1 {name=l80 lab=t13}
C {devices/lab_pin.sym} 0 2630 0 1 {name=l81 lab=t14}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 2800 0 0 {name=R15 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2770 0 1 {name=l83 lab=t14}
C {devices/lab_pin.sym} 0 2830 0 1 {name=l84 lab=t15}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 3000 0 0 {name=R16 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2970 0 1 {name=l86 lab=t15}
C {devices/lab_pin.sym} 0 3030 0 1 {name=l87 lab=t16}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 3200 0 0 {name=R17 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 3170 0 1 {name=l89 lab=t16}
C {devices/lab_pin.sym} 0 3230 0 1 {name=l90 lab=t17}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 3400 0 0 {name=R18 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 3370 0 1 {name=l92 lab=t17}
C {devices/lab_pin.sym} 0 3430 0 1 {name=l93 lab=t18}
C {devices/lab_pin.sym} -20 3400 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 3600 0 0 {name=R19 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 3570 0 1 {name=l95 lab=t18}
C {devices/lab_pin.sym} 0 3630 0 1 {name=l96 lab=t19}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 3800 0 0 {name=R20 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 3770 0 1 {name=l98 lab=t19}
C {devices/lab_pin.sym} 0 3830 0 1 {name=l99 lab=t20}
C {devices/lab_pin.sym} -20 3800 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 4000 0 0 {name=R21 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 3970 0 1 {name=l101 lab=t20}
C {devices/lab_pin.sym} 0 4030 0 1 {name=l102 lab=t21}
C {devices/lab_pin.sym} -20 4000 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 4200 0 0 {name=R22 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 4170 0 1 {name=l104 lab=t21}
C {devices/lab_pin.sym} 0 4230 0 1 {name=l105 lab=t22}
C {devices/lab_pin.sym} -20 4200 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 4400 0 0 {name=R23 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 4370 0 1 {name=l107 lab=t22}
C {devices/lab_pin.sym} 0 4430 0 1 {name=l108 lab=t23}
C {devices/lab_pin.sym} -20 4400 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 4600 0 0 {name=R24 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 4570 0 1 {name=l110 lab=t23}
C {devices/lab_pin.sym} 0 4630 0 1 {name=l111 lab=t24}
C {devices/lab_pin.sym} -20 4600 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 4800 0 0 {name=R25 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 4770 0 1 {name=l113 lab=t24}
C {devices/lab_pin.sym} 0 4830 0 1 {name=l114 lab=t25}
C {devices/lab_pin.sym} -20 4800 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 5000 0 0 {name=R26 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 4970 0 1 {name=l116 lab=t25}
C {devices/lab_pin.sym} 0 5030 0 1 {name=l117 lab=t26}
C {devices/lab_pin.sym} -20 5000 0 0 {name=l118 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 5200 0 0 {name=R27 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 5170 0 1 {name=l119 lab=t26}
C {devices/lab_pin.sym} 0 5230 0 1 {name=l120 lab=t27}
C {devices/lab_pin.sym} -20 5200 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 5400 0 0 {name=R28 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 5370 0 1 {name=l122 lab=t27}
C {devices/lab_pin.sym} 0 5430 0 1 {name=l123 lab=t28}
C {devices/lab_pin.sym} -20 5400 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 5600 0 0 {name=R29 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 5570 0 1 {name=l125 lab=t28}
C {devices/lab_pin.sym} 0 5630 0 1 {name=l126 lab=t29}
C {devices/lab_pin.sym} -20 5600 0 0 {name=l127 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 5800 0 0 {name=R30 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 5770 0 1 {name=l128 lab=t29}
C {devices/lab_pin.sym} 0 5830 0 1 {name=l129 lab=t30}
C {devices/lab_pin.sym} -20 5800 0 0 {name=l130 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 6000 0 0 {name=R31 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 5970 0 1 {name=l131 lab=t30}
C {devices/lab_pin.sym} 0 6030 0 1 {name=l132 lab=t31}
C {devices/lab_pin.sym} -20 6000 0 0 {name=l133 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 6200 0 0 {name=R32 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 6170 0 1 {name=l134 lab=t31}
C {devices/lab_pin.sym} 0 6230 0 1 {name=l135 lab=vtrim_lo}
C {devices/lab_pin.sym} -20 6200 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MS1_0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l137 lab=vtrim_hi}
C {devices/lab_pin.sym} 380 0 0 0 {name=l138 lab=code0_b}
C {devices/lab_pin.sym} 420 30 0 1 {name=l139 lab=n1_0}
C {devices/lab_pin.sym} 420 0 0 1 {name=l140 lab=vss}
T {LVT, passes up to 0.8 V} 470 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=MS1_1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 170 0 1 {name=l141 lab=t1}
C {devices/lab_pin.sym} 380 200 0 0 {name=l142 lab=code0}
C {devices/lab_pin.sym} 420 230 0 1 {name=l143 lab=n1_0}
C {devices/lab_pin.sym} 420 200 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=MS1_2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 370 0 1 {name=l145 lab=t2}
C {devices/lab_pin.sym} 380 400 0 0 {name=l146 lab=code0_b}
C {devices/lab_pin.sym} 420 430 0 1 {name=l147 lab=n1_1}
C {devices/lab_pin.sym} 420 400 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=MS1_3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 570 0 1 {name=l149 lab=t3}
C {devices/lab_pin.sym} 380 600 0 0 {name=l150 lab=code0}
C {devices/lab_pin.sym} 420 630 0 1 {name=l151 lab=n1_1}
C {devices/lab_pin.sym} 420 600 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 800 0 0 {name=MS1_4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 770 0 1 {name=l153 lab=t4}
C {devices/lab_pin.sym} 380 800 0 0 {name=l154 lab=code0_b}
C {devices/lab_pin.sym} 420 830 0 1 {name=l155 lab=n1_2}
C {devices/lab_pin.sym} 420 800 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1000 0 0 {name=MS1_5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 970 0 1 {name=l157 lab=t5}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l158 lab=code0}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l159 lab=n1_2}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1200 0 0 {name=MS1_6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l161 lab=t6}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l162 lab=code0_b}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l163 lab=n1_3}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1400 0 0 {name=MS1_7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1370 0 1 {name=l165 lab=t7}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l166 lab=code0}
C {devices/lab_pin.sym} 420 1430 0 1 {name=l167 lab=n1_3}
C {devices/lab_pin.sym} 420 1400 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1600 0 0 {name=MS1_8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1570 0 1 {name=l169 lab=t8}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l170 lab=code0_b}
C {devices/lab_pin.sym} 420 1630 0 1 {name=l171 lab=n1_4}
C {devices/lab_pin.sym} 420 1600 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1800 0 0 {name=MS1_9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l173 lab=t9}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l174 lab=code0}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l175 lab=n1_4}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2000 0 0 {name=MS1_10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1970 0 1 {name=l177 lab=t10}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l178 lab=code0_b}
C {devices/lab_pin.sym} 420 2030 0 1 {name=l179 lab=n1_5}
C {devices/lab_pin.sym} 420 2000 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2200 0 0 {name=MS1_11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 2170 0 1 {name=l181 lab=t11}
C {devices/lab_pin.sym} 380 2200 0 0 {name=l182 lab=code0}
C {devices/lab_pin.sym} 420 2230 0 1 {name=l183 lab=n1_5}
C {devices/lab_pin.sym} 420 2200 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2400 0 0 {name=MS1_12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 2370 0 1 {name=l185 lab=t12}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l186 lab=code0_b}
C {devices/lab_pin.sym} 420 2430 0 1 {name=l187 lab=n1_6}
C {devices/lab_pin.sym} 420 2400 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2600 0 0 {name=MS1_13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 2570 0 1 {name=l189 lab=t13}
C {devices/lab_pin.sym} 380 2600 0 0 {name=l190 lab=code0}
C {devices/lab_pin.sym} 420 2630 0 1 {name=l191 lab=n1_6}
C {devices/lab_pin.sym} 420 2600 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2800 0 0 {name=MS1_14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 2770 0 1 {name=l193 lab=t14}
C {devices/lab_pin.sym} 380 2800 0 0 {name=l194 lab=code0_b}
C {devices/lab_pin.sym} 420 2830 0 1 {name=l195 lab=n1_7}
C {devices/lab_pin.sym} 420 2800 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 3000 0 0 {name=MS1_15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 2970 0 1 {name=l197 lab=t15}
C {devices/lab_pin.sym} 380 3000 0 0 {name=l198 lab=code0}
C {devices/lab_pin.sym} 420 3030 0 1 {name=l199 lab=n1_7}
C {devices/lab_pin.sym} 420 3000 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 3200 0 0 {name=MS1_16 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 3170 0 1 {name=l201 lab=t16}
C {devices/lab_pin.sym} 380 3200 0 0 {name=l202 lab=code0_b}
C {devices/lab_pin.sym} 420 3230 0 1 {name=l203 lab=n1_8}
C {devices/lab_pin.sym} 420 3200 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 3400 0 0 {name=MS1_17 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 3370 0 1 {name=l205 lab=t17}
C {devices/lab_pin.sym} 380 3400 0 0 {name=l206 lab=code0}
C {devices/lab_pin.sym} 420 3430 0 1 {name=l207 lab=n1_8}
C {devices/lab_pin.sym} 420 3400 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 3600 0 0 {name=MS1_18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 3570 0 1 {name=l209 lab=t18}
C {devices/lab_pin.sym} 380 3600 0 0 {name=l210 lab=code0_b}
C {devices/lab_pin.sym} 420 3630 0 1 {name=l211 lab=n1_9}
C {devices/lab_pin.sym} 420 3600 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 3800 0 0 {name=MS1_19 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 3770 0 1 {name=l213 lab=t19}
C {devices/lab_pin.sym} 380 3800 0 0 {name=l214 lab=code0}
C {devices/lab_pin.sym} 420 3830 0 1 {name=l215 lab=n1_9}
C {devices/lab_pin.sym} 420 3800 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 4000 0 0 {name=MS1_20 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 3970 0 1 {name=l217 lab=t20}
C {devices/lab_pin.sym} 380 4000 0 0 {name=l218 lab=code0_b}
C {devices/lab_pin.sym} 420 4030 0 1 {name=l219 lab=n1_10}
C {devices/lab_pin.sym} 420 4000 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 4200 0 0 {name=MS1_21 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 4170 0 1 {name=l221 lab=t21}
C {devices/lab_pin.sym} 380 4200 0 0 {name=l222 lab=code0}
C {devices/lab_pin.sym} 420 4230 0 1 {name=l223 lab=n1_10}
C {devices/lab_pin.sym} 420 4200 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 4400 0 0 {name=MS1_22 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 4370 0 1 {name=l225 lab=t22}
C {devices/lab_pin.sym} 380 4400 0 0 {name=l226 lab=code0_b}
C {devices/lab_pin.sym} 420 4430 0 1 {name=l227 lab=n1_11}
C {devices/lab_pin.sym} 420 4400 0 1 {name=l228 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 4600 0 0 {name=MS1_23 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 4570 0 1 {name=l229 lab=t23}
C {devices/lab_pin.sym} 380 4600 0 0 {name=l230 lab=code0}
C {devices/lab_pin.sym} 420 4630 0 1 {name=l231 lab=n1_11}
C {devices/lab_pin.sym} 420 4600 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 4800 0 0 {name=MS1_24 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 4770 0 1 {name=l233 lab=t24}
C {devices/lab_pin.sym} 380 4800 0 0 {name=l234 lab=code0_b}
C {devices/lab_pin.sym} 420 4830 0 1 {name=l235 lab=n1_12}
C {devices/lab_pin.sym} 420 4800 0 1 {name=l236 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 5000 0 0 {name=MS1_25 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 4970 0 1 {name=l237 lab=t25}
C {devices/lab_pin.sym} 380 5000 0 0 {name=l238 lab=code0}
C {devices/lab_pin.sym} 420 5030 0 1 {name=l239 lab=n1_12}
C {devices/lab_pin.sym} 420 5000 0 1 {name=l240 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 5200 0 0 {name=MS1_26 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 5170 0 1 {name=l241 lab=t26}
C {devices/lab_pin.sym} 380 5200 0 0 {name=l242 lab=code0_b}
C {devices/lab_pin.sym} 420 5230 0 1 {name=l243 lab=n1_13}
C {devices/lab_pin.sym} 420 5200 0 1 {name=l244 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 5400 0 0 {name=MS1_27 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 5370 0 1 {name=l245 lab=t27}
C {devices/lab_pin.sym} 380 5400 0 0 {name=l246 lab=code0}
C {devices/lab_pin.sym} 420 5430 0 1 {name=l247 lab=n1_13}
C {devices/lab_pin.sym} 420 5400 0 1 {name=l248 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 5600 0 0 {name=MS1_28 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 5570 0 1 {name=l249 lab=t28}
C {devices/lab_pin.sym} 380 5600 0 0 {name=l250 lab=code0_b}
C {devices/lab_pin.sym} 420 5630 0 1 {name=l251 lab=n1_14}
C {devices/lab_pin.sym} 420 5600 0 1 {name=l252 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 5800 0 0 {name=MS1_29 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 5770 0 1 {name=l253 lab=t29}
C {devices/lab_pin.sym} 380 5800 0 0 {name=l254 lab=code0}
C {devices/lab_pin.sym} 420 5830 0 1 {name=l255 lab=n1_14}
C {devices/lab_pin.sym} 420 5800 0 1 {name=l256 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 6000 0 0 {name=MS1_30 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 5970 0 1 {name=l257 lab=t30}
C {devices/lab_pin.sym} 380 6000 0 0 {name=l258 lab=code0_b}
C {devices/lab_pin.sym} 420 6030 0 1 {name=l259 lab=n1_15}
C {devices/lab_pin.sym} 420 6000 0 1 {name=l260 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 6200 0 0 {name=MS1_31 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 6170 0 1 {name=l261 lab=t31}
C {devices/lab_pin.sym} 380 6200 0 0 {name=l262 lab=code0}
C {devices/lab_pin.sym} 420 6230 0 1 {name=l263 lab=n1_15}
C {devices/lab_pin.sym} 420 6200 0 1 {name=l264 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MS2_0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l265 lab=n1_0}
C {devices/lab_pin.sym} 780 0 0 0 {name=l266 lab=code1_b}
C {devices/lab_pin.sym} 820 30 0 1 {name=l267 lab=n2_0}
C {devices/lab_pin.sym} 820 0 0 1 {name=l268 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 400 0 0 {name=MS2_1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 370 0 1 {name=l269 lab=n1_1}
C {devices/lab_pin.sym} 780 400 0 0 {name=l270 lab=code1}
C {devices/lab_pin.sym} 820 430 0 1 {name=l271 lab=n2_0}
C {devices/lab_pin.sym} 820 400 0 1 {name=l272 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 800 0 0 {name=MS2_2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 770 0 1 {name=l273 lab=n1_2}
C {devices/lab_pin.sym} 780 800 0 0 {name=l274 lab=code1_b}
C {devices/lab_pin.sym} 820 830 0 1 {name=l275 lab=n2_1}
C {devices/lab_pin.sym} 820 800 0 1 {name=l276 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1200 0 0 {name=MS2_3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l277 lab=n1_3}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l278 lab=code1}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l279 lab=n2_1}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l280 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1600 0 0 {name=MS2_4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1570 0 1 {name=l281 lab=n1_4}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l282 lab=code1_b}
C {devices/lab_pin.sym} 820 1630 0 1 {name=l283 lab=n2_2}
C {devices/lab_pin.sym} 820 1600 0 1 {name=l284 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 2000 0 0 {name=MS2_5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1970 0 1 {name=l285 lab=n1_5}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l286 lab=code1}
C {devices/lab_pin.sym} 820 2030 0 1 {name=l287 lab=n2_2}
C {devices/lab_pin.sym} 820 2000 0 1 {name=l288 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 2400 0 0 {name=MS2_6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 2370 0 1 {name=l289 lab=n1_6}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l290 lab=code1_b}
C {devices/lab_pin.sym} 820 2430 0 1 {name=l291 lab=n2_3}
C {devices/lab_pin.sym} 820 2400 0 1 {name=l292 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 2800 0 0 {name=MS2_7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 2770 0 1 {name=l293 lab=n1_7}
C {devices/lab_pin.sym} 780 2800 0 0 {name=l294 lab=code1}
C {devices/lab_pin.sym} 820 2830 0 1 {name=l295 lab=n2_3}
C {devices/lab_pin.sym} 820 2800 0 1 {name=l296 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 3200 0 0 {name=MS2_8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 3170 0 1 {name=l297 lab=n1_8}
C {devices/lab_pin.sym} 780 3200 0 0 {name=l298 lab=code1_b}
C {devices/lab_pin.sym} 820 3230 0 1 {name=l299 lab=n2_4}
C {devices/lab_pin.sym} 820 3200 0 1 {name=l300 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 3600 0 0 {name=MS2_9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 3570 0 1 {name=l301 lab=n1_9}
C {devices/lab_pin.sym} 780 3600 0 0 {name=l302 lab=code1}
C {devices/lab_pin.sym} 820 3630 0 1 {name=l303 lab=n2_4}
C {devices/lab_pin.sym} 820 3600 0 1 {name=l304 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 4000 0 0 {name=MS2_10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 3970 0 1 {name=l305 lab=n1_10}
C {devices/lab_pin.sym} 780 4000 0 0 {name=l306 lab=code1_b}
C {devices/lab_pin.sym} 820 4030 0 1 {name=l307 lab=n2_5}
C {devices/lab_pin.sym} 820 4000 0 1 {name=l308 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 4400 0 0 {name=MS2_11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 4370 0 1 {name=l309 lab=n1_11}
C {devices/lab_pin.sym} 780 4400 0 0 {name=l310 lab=code1}
C {devices/lab_pin.sym} 820 4430 0 1 {name=l311 lab=n2_5}
C {devices/lab_pin.sym} 820 4400 0 1 {name=l312 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 4800 0 0 {name=MS2_12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 4770 0 1 {name=l313 lab=n1_12}
C {devices/lab_pin.sym} 780 4800 0 0 {name=l314 lab=code1_b}
C {devices/lab_pin.sym} 820 4830 0 1 {name=l315 lab=n2_6}
C {devices/lab_pin.sym} 820 4800 0 1 {name=l316 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 5200 0 0 {name=MS2_13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 5170 0 1 {name=l317 lab=n1_13}
C {devices/lab_pin.sym} 780 5200 0 0 {name=l318 lab=code1}
C {devices/lab_pin.sym} 820 5230 0 1 {name=l319 lab=n2_6}
C {devices/lab_pin.sym} 820 5200 0 1 {name=l320 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 5600 0 0 {name=MS2_14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 5570 0 1 {name=l321 lab=n1_14}
C {devices/lab_pin.sym} 780 5600 0 0 {name=l322 lab=code1_b}
C {devices/lab_pin.sym} 820 5630 0 1 {name=l323 lab=n2_7}
C {devices/lab_pin.sym} 820 5600 0 1 {name=l324 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 6000 0 0 {name=MS2_15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 5970 0 1 {name=l325 lab=n1_15}
C {devices/lab_pin.sym} 780 6000 0 0 {name=l326 lab=code1}
C {devices/lab_pin.sym} 820 6030 0 1 {name=l327 lab=n2_7}
C {devices/lab_pin.sym} 820 6000 0 1 {name=l328 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MS3_0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l329 lab=n2_0}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l330 lab=code2_b}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l331 lab=n3_0}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l332 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 800 0 0 {name=MS3_1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l333 lab=n2_1}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l334 lab=code2}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l335 lab=n3_0}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l336 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1600 0 0 {name=MS3_2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1570 0 1 {name=l337 lab=n2_2}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l338 lab=code2_b}
C {devices/lab_pin.sym} 1220 1630 0 1 {name=l339 lab=n3_1}
C {devices/lab_pin.sym} 1220 1600 0 1 {name=l340 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2400 0 0 {name=MS3_3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 2370 0 1 {name=l341 lab=n2_3}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l342 lab=code2}
C {devices/lab_pin.sym} 1220 2430 0 1 {name=l343 lab=n3_1}
C {devices/lab_pin.sym} 1220 2400 0 1 {name=l344 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 3200 0 0 {name=MS3_4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 3170 0 1 {name=l345 lab=n2_4}
C {devices/lab_pin.sym} 1180 3200 0 0 {name=l346 lab=code2_b}
C {devices/lab_pin.sym} 1220 3230 0 1 {name=l347 lab=n3_2}
C {devices/lab_pin.sym} 1220 3200 0 1 {name=l348 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 4000 0 0 {name=MS3_5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 3970 0 1 {name=l349 lab=n2_5}
C {devices/lab_pin.sym} 1180 4000 0 0 {name=l350 lab=code2}
C {devices/lab_pin.sym} 1220 4030 0 1 {name=l351 lab=n3_2}
C {devices/lab_pin.sym} 1220 4000 0 1 {name=l352 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 4800 0 0 {name=MS3_6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 4770 0 1 {name=l353 lab=n2_6}
C {devices/lab_pin.sym} 1180 4800 0 0 {name=l354 lab=code2_b}
C {devices/lab_pin.sym} 1220 4830 0 1 {name=l355 lab=n3_3}
C {devices/lab_pin.sym} 1220 4800 0 1 {name=l356 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 5600 0 0 {name=MS3_7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 5570 0 1 {name=l357 lab=n2_7}
C {devices/lab_pin.sym} 1180 5600 0 0 {name=l358 lab=code2}
C {devices/lab_pin.sym} 1220 5630 0 1 {name=l359 lab=n3_3}
C {devices/lab_pin.sym} 1220 5600 0 1 {name=l360 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=MS4_0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l361 lab=n3_0}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l362 lab=code3_b}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l363 lab=n4_0}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l364 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1600 0 0 {name=MS4_1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1570 0 1 {name=l365 lab=n3_1}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l366 lab=code3}
C {devices/lab_pin.sym} 1620 1630 0 1 {name=l367 lab=n4_0}
C {devices/lab_pin.sym} 1620 1600 0 1 {name=l368 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 3200 0 0 {name=MS4_2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 3170 0 1 {name=l369 lab=n3_2}
C {devices/lab_pin.sym} 1580 3200 0 0 {name=l370 lab=code3_b}
C {devices/lab_pin.sym} 1620 3230 0 1 {name=l371 lab=n4_1}
C {devices/lab_pin.sym} 1620 3200 0 1 {name=l372 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 4800 0 0 {name=MS4_3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 4770 0 1 {name=l373 lab=n3_3}
C {devices/lab_pin.sym} 1580 4800 0 0 {name=l374 lab=code3}
C {devices/lab_pin.sym} 1620 4830 0 1 {name=l375 lab=n4_1}
C {devices/lab_pin.sym} 1620 4800 0 1 {name=l376 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=MS5_0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l377 lab=n4_0}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l378 lab=code4_b}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l379 lab=tap}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l380 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 3200 0 0 {name=MS5_1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 3170 0 1 {name=l381 lab=n4_1}
C {devices/lab_pin.sym} 1980 3200 0 0 {name=l382 lab=code4}
C {devices/lab_pin.sym} 2020 3230 0 1 {name=l383 lab=tap}
C {devices/lab_pin.sym} 2020 3200 0 1 {name=l384 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 0 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 -30 0 1 {name=l385 lab=tap}
C {devices/lab_pin.sym} 2600 30 0 1 {name=l386 lab=vss}
T {1 pF, absorbs window kickback} 2640 -10 0 0 0.3 0.3 {}
