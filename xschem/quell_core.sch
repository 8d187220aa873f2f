v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -560 -200 0 0 0.4 0.4 {}
C {iopin.sym} -520 -140 0 0 {name=p1 lab=vdd}
C {iopin.sym} -520 -100 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 -60 0 0 {name=p3 lab=in}
C {ipin.sym} -500 -20 0 0 {name=p4 lab=ref}
C {ipin.sym} -500 20 0 0 {name=p5 lab=start}
C {opin.sym} -480 60 0 0 {name=p6 lab=vin}
C {opin.sym} -480 100 0 0 {name=p7 lab=vref}
T {MIRRORS} -40 -140 0 0 0.4 0.4 {}
T {The layout holds the six units in two rows of three between dummies, both
diodes on the axis and each mirror's outputs on a diagonal about the centre.
Unit pfet_01v8_lvt W=4 L=8 keeps 0.68 V under in and ref at ss, 1.62 V, 0 C, 1.6 uA.} -40 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPIN1 W=4 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vin}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 0 0 0 {name=MPREF1 W=4 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 260 30 0 1 {name=l7 lab=vref}
C {lab_pin.sym} 260 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 0 0 0 {name=MPIND W=4 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 500 30 0 1 {name=l11 lab=in}
C {lab_pin.sym} 500 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 0 0 0 {name=MPREFD W=4 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=ref}
C {lab_pin.sym} 740 30 0 1 {name=l15 lab=ref}
C {lab_pin.sym} 740 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 0 0 0 {name=MPREF2 W=4 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l18 lab=ref}
C {lab_pin.sym} 980 30 0 1 {name=l19 lab=vref}
C {lab_pin.sym} 980 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MPIN2 W=4 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=in}
C {lab_pin.sym} 1220 30 0 1 {name=l23 lab=vin}
C {lab_pin.sym} 1220 0 0 1 {name=l24 lab=vdd}
T {LATCH} -40 160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP1 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=vref}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=vin}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 240 300 0 0 {name=MP2 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 270 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 220 300 0 0 {name=l30 lab=vin}
C {lab_pin.sym} 260 330 0 1 {name=l31 lab=vref}
C {lab_pin.sym} 260 300 0 1 {name=l32 lab=vdd}
T {P1/P2 long and narrow: they are nearly off at the split level, so their
mismatch adds little, and they only finish the regeneration.} 380 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MN1 W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l33 lab=vin}
C {lab_pin.sym} -20 500 0 0 {name=l34 lab=vref}
C {lab_pin.sym} 20 530 0 1 {name=l35 lab=tail1}
C {lab_pin.sym} 20 500 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 500 0 0 {name=MN2 W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 470 0 1 {name=l37 lab=vref}
C {lab_pin.sym} 220 500 0 0 {name=l38 lab=vin}
C {lab_pin.sym} 260 530 0 1 {name=l39 lab=tail2}
C {lab_pin.sym} 260 500 0 1 {name=l40 lab=vss}
T {N1/N2 W=2 L=8: strong inversion at the 2 uA split current keeps gm/I low,
and 16 um2 holds their offset near 10 nA at the input.
The split level sits above the output inverters' threshold.} 380 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MNST1 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l41 lab=tail1}
C {lab_pin.sym} -20 700 0 0 {name=l42 lab=start}
C {lab_pin.sym} 20 730 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 700 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 700 0 0 {name=MNST2 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 670 0 1 {name=l45 lab=tail2}
C {lab_pin.sym} 220 700 0 0 {name=l46 lab=start}
C {lab_pin.sym} 260 730 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 260 700 0 1 {name=l48 lab=vss}
T {Nst1/Nst2 in triode while start is high. Their drop adds to the split level.} 380 680 0 0 0.25 0.25 {}
T {RESET SWITCHES} 680 160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 300 0 0 {name=MPRS1 W=0.5 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 270 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 700 300 0 0 {name=l50 lab=start}
C {lab_pin.sym} 740 330 0 1 {name=l51 lab=vin}
C {lab_pin.sym} 740 300 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 300 0 0 {name=MPRS2 W=0.5 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 270 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 940 300 0 0 {name=l54 lab=start}
C {lab_pin.sym} 980 330 0 1 {name=l55 lab=vref}
C {lab_pin.sym} 980 300 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 600 0 0 {name=MPRT1 W=0.5 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 570 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 700 600 0 0 {name=l70 lab=start}
C {lab_pin.sym} 740 630 0 1 {name=l71 lab=tail1}
C {lab_pin.sym} 740 600 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 600 0 0 {name=MPRT2 W=0.5 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 570 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 940 600 0 0 {name=l74 lab=start}
C {lab_pin.sym} 980 630 0 1 {name=l75 lab=tail2}
C {lab_pin.sym} 980 600 0 1 {name=l76 lab=vdd}
T {Small switches: vin and vref return to vdd in a few ns, and the
charge they kick at the start edge is the same on both sides.} 1080 280 0 0 0.25 0.25 {}
T {The tails are reset to vdd as well. Left floating, they creep up through N1/N2
in subthreshold and keep a trace of the last decision, which showed as more than
1 nA of hysteresis at 0.6 and 1.6 uA.} 1080 580 0 0 0.25 0.25 {}
