v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

T {INPUT RESISTORS} -440 -480 0 0 0.3 0.3 {}
T {about 2 kohm, wide for matching} -340 -410 0 0 0.15 0.15 {}
T {matched to R1} -340 -300 0 0 0.15 0.15 {}
T {INPUT PAIR AND TAIL} -40 -480 0 0 0.3 0.3 {}
T {sets the integration current; 2 um so that the drawn latch decides 1 mV by 5 ns at slow_hot} 60 -410 0 0 0.15 0.15 {}
T {32 um2 for 1 mV pair sigma, wide for gm/Id} 60 -300 0 0 0.15 0.15 {}
T {matched to M1} 60 -190 0 0 0.15 0.15 {}
T {about 300 fF, keeps the pair integrating} 60 -80 0 0 0.15 0.15 {}
T {matched to C5} 60 30 0 0 0.15 0.15 {}
T {wiring} 60 140 0 0 0.15 0.15 {}
T {wiring} 60 250 0 0 0.15 0.15 {}
T {about 40 fF, cancels the Cgd kick of M1} 60 360 0 0 0.15 0.15 {}
T {matched to C7} 60 470 0 0 0.15 0.15 {}
T {bottom plate on the gate, so that q carries no plate to substrate} 60 380 0 0 0.15 0.15 {}
T {LATCH} 360 -480 0 0 0.3 0.3 {}
T {8 um2, divided by a gain above 4} 460 -410 0 0 0.15 0.15 {}
T {matched to M3} 460 -300 0 0 0.15 0.15 {}
T {4 um2, divided by a gain above 100} 460 -190 0 0 0.15 0.15 {}
T {matched to M5} 460 -80 0 0 0.15 0.15 {}
T {wiring} 460 30 0 0 0.15 0.15 {}
T {wiring} 460 140 0 0 0.15 0.15 {}
T {RESET} 760 -480 0 0 0.3 0.3 {}
T {precharge while clk low} 860 -410 0 0 0.15 0.15 {}
T {SET AND RESET DRIVERS} 1160 -480 0 0 0.3 0.3 {}
T {low threshold, ignores the common dip} 1260 -410 0 0 0.15 0.15 {}
T {matched to M11} 1260 -190 0 0 0.15 0.15 {}
T {0.5 um, the narrowest single finger the kit PCell draws clean} 1260 -300 0 0 0.15 0.15 {}
T {as M12} 1260 -80 0 0 0.15 0.15 {}
T {SR LATCH} 1560 -480 0 0 0.3 0.3 {}
T {NOR, out side} 1660 -410 0 0 0.15 0.15 {}
T {weak, out powers up low} 1660 -80 0 0 0.15 0.15 {}
T {NOR, outb side} 1660 30 0 0 0.15 0.15 {}
C {iopin.sym} -800 -400 0 0 {name=p1 lab=inp}
C {iopin.sym} -800 -360 0 0 {name=p2 lab=inn}
C {iopin.sym} -800 -320 0 0 {name=p3 lab=clk}
C {iopin.sym} -800 -280 0 0 {name=p4 lab=out}
C {iopin.sym} -800 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -800 -200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/rppd.sym} -400 -400 0 0 {name=R1 w=2e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -430 0 1 {name=l1 lab=inp}
C {lab_pin.sym} -400 -370 0 1 {name=l2 lab=gatep}
C {sg13g2_pr/rppd.sym} -400 -290 0 0 {name=R2 w=2e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -320 0 1 {name=l3 lab=inn}
C {lab_pin.sym} -400 -260 0 1 {name=l4 lab=gaten}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=M0 w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l5 lab=tail}
C {lab_pin.sym} -20 -400 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 -370 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -400 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -290 0 0 {name=M1 w=64u l=0.5u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -320 0 1 {name=l9 lab=p}
C {lab_pin.sym} -20 -290 0 0 {name=l10 lab=gatep}
C {lab_pin.sym} 20 -260 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 20 -290 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -180 0 0 {name=M2 w=64u l=0.5u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l13 lab=q}
C {lab_pin.sym} -20 -180 0 0 {name=l14 lab=gaten}
C {lab_pin.sym} 20 -150 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 20 -180 0 1 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -70 0 0 {name=C5 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -100 0 1 {name=l17 lab=p}
C {lab_pin.sym} 0 -40 0 1 {name=l18 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 40 0 0 {name=C6 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 10 0 1 {name=l19 lab=q}
C {lab_pin.sym} 0 70 0 1 {name=l20 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 150 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 120 0 1 {name=l21 lab=p}
C {lab_pin.sym} 0 180 0 1 {name=l22 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 260 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 230 0 1 {name=l23 lab=q}
C {lab_pin.sym} 0 290 0 1 {name=l24 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 370 0 0 {name=C7 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 340 0 1 {name=l25 lab=q}
C {lab_pin.sym} 0 400 0 1 {name=l26 lab=gatep}
C {sg13g2_pr/cap_cmim.sym} 0 480 0 0 {name=C8 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 450 0 1 {name=l27 lab=p}
C {lab_pin.sym} 0 510 0 1 {name=l28 lab=gaten}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=M3 w=16u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l29 lab=x}
C {lab_pin.sym} 380 -400 0 0 {name=l30 lab=y}
C {lab_pin.sym} 420 -370 0 1 {name=l31 lab=p}
C {lab_pin.sym} 420 -400 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -290 0 0 {name=M4 w=16u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -320 0 1 {name=l33 lab=y}
C {lab_pin.sym} 380 -290 0 0 {name=l34 lab=x}
C {lab_pin.sym} 420 -260 0 1 {name=l35 lab=q}
C {lab_pin.sym} 420 -290 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -180 0 0 {name=M5 w=8u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -150 0 1 {name=l37 lab=x}
C {lab_pin.sym} 380 -180 0 0 {name=l38 lab=y}
C {lab_pin.sym} 420 -210 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 420 -180 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -70 0 0 {name=M6 w=8u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -40 0 1 {name=l41 lab=y}
C {lab_pin.sym} 380 -70 0 0 {name=l42 lab=x}
C {lab_pin.sym} 420 -100 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 420 -70 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 400 40 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 10 0 1 {name=l45 lab=x}
C {lab_pin.sym} 400 70 0 1 {name=l46 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 150 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 120 0 1 {name=l47 lab=y}
C {lab_pin.sym} 400 180 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=M7 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -370 0 1 {name=l49 lab=x}
C {lab_pin.sym} 780 -400 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 820 -430 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 820 -400 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -290 0 0 {name=M8 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -260 0 1 {name=l53 lab=y}
C {lab_pin.sym} 780 -290 0 0 {name=l54 lab=clk}
C {lab_pin.sym} 820 -320 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 820 -290 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -180 0 0 {name=M9 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -150 0 1 {name=l57 lab=p}
C {lab_pin.sym} 780 -180 0 0 {name=l58 lab=clk}
C {lab_pin.sym} 820 -210 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 820 -180 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -70 0 0 {name=M10 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -40 0 1 {name=l61 lab=q}
C {lab_pin.sym} 780 -70 0 0 {name=l62 lab=clk}
C {lab_pin.sym} 820 -100 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 820 -70 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -400 0 0 {name=M11 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l65 lab=s}
C {lab_pin.sym} 1180 -400 0 0 {name=l66 lab=x}
C {lab_pin.sym} 1220 -370 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1220 -400 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -290 0 0 {name=M12 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -260 0 1 {name=l69 lab=s}
C {lab_pin.sym} 1180 -290 0 0 {name=l70 lab=x}
C {lab_pin.sym} 1220 -320 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1220 -290 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -180 0 0 {name=M13 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -210 0 1 {name=l73 lab=r}
C {lab_pin.sym} 1180 -180 0 0 {name=l74 lab=y}
C {lab_pin.sym} 1220 -150 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1220 -180 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -70 0 0 {name=M14 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -40 0 1 {name=l77 lab=r}
C {lab_pin.sym} 1180 -70 0 0 {name=l78 lab=y}
C {lab_pin.sym} 1220 -100 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1220 -70 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -400 0 0 {name=M15 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 1 {name=l81 lab=out}
C {lab_pin.sym} 1580 -400 0 0 {name=l82 lab=r}
C {lab_pin.sym} 1620 -370 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1620 -400 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -290 0 0 {name=M16 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -320 0 1 {name=l85 lab=out}
C {lab_pin.sym} 1580 -290 0 0 {name=l86 lab=outb}
C {lab_pin.sym} 1620 -260 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1620 -290 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -180 0 0 {name=M17 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -150 0 1 {name=l89 lab=mid1}
C {lab_pin.sym} 1580 -180 0 0 {name=l90 lab=r}
C {lab_pin.sym} 1620 -210 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1620 -180 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -70 0 0 {name=M18 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -40 0 1 {name=l93 lab=out}
C {lab_pin.sym} 1580 -70 0 0 {name=l94 lab=outb}
C {lab_pin.sym} 1620 -100 0 1 {name=l95 lab=mid1}
C {lab_pin.sym} 1620 -70 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 40 0 0 {name=M19 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 10 0 1 {name=l97 lab=outb}
C {lab_pin.sym} 1580 40 0 0 {name=l98 lab=s}
C {lab_pin.sym} 1620 70 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1620 40 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 150 0 0 {name=M20 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 120 0 1 {name=l101 lab=outb}
C {lab_pin.sym} 1580 150 0 0 {name=l102 lab=out}
C {lab_pin.sym} 1620 180 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1620 150 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 260 0 0 {name=M21 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 290 0 1 {name=l105 lab=mid2}
C {lab_pin.sym} 1580 260 0 0 {name=l106 lab=s}
C {lab_pin.sym} 1620 230 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1620 260 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 370 0 0 {name=M22 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 400 0 1 {name=l109 lab=outb}
C {lab_pin.sym} 1580 370 0 0 {name=l110 lab=out}
C {lab_pin.sym} 1620 340 0 1 {name=l111 lab=mid2}
C {lab_pin.sym} 1620 370 0 1 {name=l112 lab=vdd}
