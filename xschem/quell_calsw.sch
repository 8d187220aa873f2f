v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=iin}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=in}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=ref}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=dummy}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=mr1}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=mr2}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=cal}
C {ipin.sym} -400 -240 0 0 {name=p10 lab=calb}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MNIN W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l11 sig_type=std_logic lab=iin}
C {lab_pin.sym} -20 -400 0 0 {name=l12 sig_type=std_logic lab=calb}
C {lab_pin.sym} 20 -370 0 1 {name=l13 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -400 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=MPIN W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -370 0 1 {name=l15 sig_type=std_logic lab=iin}
C {lab_pin.sym} 180 -400 0 0 {name=l16 sig_type=std_logic lab=cal}
C {lab_pin.sym} 220 -430 0 1 {name=l17 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 -400 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {iin to in, closed in use} 0 -350 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -400 0 0 {name=MNDI W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=l19 sig_type=std_logic lab=iin}
C {lab_pin.sym} 480 -400 0 0 {name=l20 sig_type=std_logic lab=cal}
C {lab_pin.sym} 520 -370 0 1 {name=l21 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 520 -400 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -400 0 0 {name=MPDI W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -370 0 1 {name=l23 sig_type=std_logic lab=iin}
C {lab_pin.sym} 680 -400 0 0 {name=l24 sig_type=std_logic lab=calb}
C {lab_pin.sym} 720 -430 0 1 {name=l25 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 720 -400 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {iin to dummy, closed in calibration} 500 -350 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MNCI W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l27 sig_type=std_logic lab=mr2}
C {lab_pin.sym} -20 -200 0 0 {name=l28 sig_type=std_logic lab=cal}
C {lab_pin.sym} 20 -170 0 1 {name=l29 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -200 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=MPCI W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l31 sig_type=std_logic lab=mr2}
C {lab_pin.sym} 180 -200 0 0 {name=l32 sig_type=std_logic lab=calb}
C {lab_pin.sym} 220 -230 0 1 {name=l33 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 -200 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {Mr2 to in, closed in calibration} 0 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=MNCD W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l35 sig_type=std_logic lab=mr2}
C {lab_pin.sym} 480 -200 0 0 {name=l36 sig_type=std_logic lab=calb}
C {lab_pin.sym} 520 -170 0 1 {name=l37 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 520 -200 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -200 0 0 {name=MPCD W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -170 0 1 {name=l39 sig_type=std_logic lab=mr2}
C {lab_pin.sym} 680 -200 0 0 {name=l40 sig_type=std_logic lab=cal}
C {lab_pin.sym} 720 -230 0 1 {name=l41 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 720 -200 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {Mr2 to dummy, closed in use} 500 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNRR W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l43 sig_type=std_logic lab=mr1}
C {lab_pin.sym} -20 0 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l45 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 0 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MPRR W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l47 sig_type=std_logic lab=mr1}
C {lab_pin.sym} 180 0 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -30 0 1 {name=l49 sig_type=std_logic lab=ref}
C {lab_pin.sym} 220 0 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {always closed, matches the in path} 0 50 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MNRD W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l51 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 480 0 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 30 0 1 {name=l53 sig_type=std_logic lab=ref}
C {lab_pin.sym} 520 0 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=MPRD W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l55 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 680 0 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -30 0 1 {name=l57 sig_type=std_logic lab=ref}
C {lab_pin.sym} 720 0 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {always open, matches the open gate on in} 500 50 0 0 0.3 0.3 {}
T {Transmission gates, nfet W=4 L=0.15 and lvt pfet W=6 L=0.35. The nfet carries
the current at ss and 1.62 V, the pfet at ff and 1.98 V where in sits near 1.4 V.} 0 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -300 0 0 {name=CREP W=12.05 L=12.05 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1100 -330 0 1 {name=l59 sig_type=std_logic lab=mr2}
C {lab_pin.sym} 1100 -270 0 1 {name=l60 sig_type=std_logic lab=vss}
T {Crep 300 fF, the detector's output capacitance} 1120 -310 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -550 0 0 {name=MPD W=4 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -520 0 1 {name=l61 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 1080 -550 0 0 {name=l62 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 1120 -580 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -550 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {dummy diode, same unit as the P_in diode} 1160 -560 0 0 0.3 0.3 {}
C {capa.sym} 1500 100 0 0 {name=CW1 m=1 value=6f footprint=1206 device="wire load"}
C {lab_pin.sym} 1500 70 0 1 {name=l65 sig_type=std_logic lab=in}
C {lab_pin.sym} 1500 130 0 1 {name=l66 sig_type=std_logic lab=vss}
C {capa.sym} 1660 100 0 0 {name=CW2 m=1 value=6f footprint=1206 device="wire load"}
C {lab_pin.sym} 1660 70 0 1 {name=l67 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1660 130 0 1 {name=l68 sig_type=std_logic lab=vss}
C {capa.sym} 1820 100 0 0 {name=CW3 m=1 value=6f footprint=1206 device="wire load"}
C {lab_pin.sym} 1820 70 0 1 {name=l69 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 1820 130 0 1 {name=l70 sig_type=std_logic lab=vss}
C {capa.sym} 1980 100 0 0 {name=CW4 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 1980 70 0 1 {name=l71 sig_type=std_logic lab=iin}
C {lab_pin.sym} 1980 130 0 1 {name=l72 sig_type=std_logic lab=vss}
C {capa.sym} 2140 100 0 0 {name=CW5 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 2140 70 0 1 {name=l73 sig_type=std_logic lab=mr2}
C {lab_pin.sym} 2140 130 0 1 {name=l74 sig_type=std_logic lab=vss}
C {capa.sym} 2300 100 0 0 {name=CW6 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 2300 70 0 1 {name=l75 sig_type=std_logic lab=mr1}
C {lab_pin.sym} 2300 130 0 1 {name=l76 sig_type=std_logic lab=vss}
T {wire-load estimates} 1500 180 0 0 0.3 0.3 {}
