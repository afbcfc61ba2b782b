v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LOADS} -40 -500 0 0 0.3 0.3 {}
T {PAIR} -40 -290 0 0 0.3 0.3 {}
T {SPLIT TAILS} -40 -80 0 0 0.3 0.3 {}
T {DEGENERATION} 360 -500 0 0 0.3 0.3 {}
T {RATE HIGH CAPACITOR} 760 -500 0 0 0.3 0.3 {}
T {RATE LOW RESISTOR} 1160 -500 0 0 0.3 0.3 {}
T {LOCAL INVERTER} 1160 -80 0 0 0.3 0.3 {}
T {C2 PULL-DOWNS} 760 -60 0 0 0.3 0.3 {}
T {WIRING} 1560 -500 0 0 0.3 0.3 {}
T {about 670 ohm, output CM near the pair's at the slow corners} 60 -420 0 0 0.15 0.15 {}
T {pole above 4 GHz into pa1} 60 -400 0 0 0.15 0.15 {}
T {as pa1's pair, so the pair's outputs see today's load} 60 -230 0 0 0.15 0.15 {}
T {wider pairs loaded the pair's outputs more than their gm gained} 60 -210 0 0 0.15 0.15 {}
T {nbias copy, about 0.39 mA per side at tt} 60 40 0 0 0.15 0.15 {}
T {about 1.3 kohm, -2.5 to -3.8 dB at 100 MHz at rate high} 440 -420 0 0 0.15 0.15 {}
T {two halves, drawn alike about the centre} 440 -400 0 0 0.15 0.15 {}
T {about 90 fF, in use at both rates, offsets the output pole at rate low} 440 -200 0 0 0.15 0.15 {}
T {about 64 fF, with C1 a zero near 0.6 GHz at rate high, trimmed for peaking at ff with wcs passives} 840 -320 0 0 0.15 0.15 {}
T {16 um, on-resistance well below the cap's reactance at 1.6 GHz} 840 -420 0 0 0.15 0.15 {}
T {matched to M5} 840 -120 0 0 0.15 0.15 {}
T {about 1.4 kohm in parallel, near 0 dB at rate low} 1240 -420 0 0 0.15 0.15 {}
T {small, its on-resistance counted in R5 and R6} 1240 -310 0 0 0.15 0.15 {}
T {rate low turns it on} 1240 -290 0 0 0.15 0.15 {}
T {hold C2's plates at vss at rate low, where they floated and stalled the operating point} 840 -20 0 0 0.15 0.15 {}
T {matched to M10} 840 90 0 0 0.15 0.15 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=outp}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=rate}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=nbias}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=R1 w=2e-6 l=4.93e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -370 0 1 {name=l2 lab=outn}
C {sg13g2_pr/rppd.sym} 200 -400 0 0 {name=R2 w=2e-6 l=4.93e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -430 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 200 -370 0 1 {name=l4 lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M1 l=0.15u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=outn}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=sp}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M2 l=0.15u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 220 -170 0 1 {name=l11 lab=sn}
C {lab_pin.sym} 220 -200 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3 l=0.5u w=34u ng=17 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l13 lab=sp}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 20 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M4 l=0.5u w=34u ng=17 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l17 lab=sn}
C {lab_pin.sym} 180 0 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 220 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/rppd.sym} 400 -400 0 0 {name=R3 w=2e-6 l=4.89e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -430 0 1 {name=l21 lab=sp}
C {lab_pin.sym} 400 -370 0 1 {name=l22 lab=centre}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=R4 w=2e-6 l=4.89e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -330 0 1 {name=l23 lab=centre}
C {lab_pin.sym} 400 -270 0 1 {name=l24 lab=sn}
C {sg13g2_pr/cap_cmim.sym} 400 -180 0 0 {name=C1 model=cap_cmim w=7.7e-6 l=7.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -210 0 1 {name=l25 lab=sp}
C {lab_pin.sym} 400 -150 0 1 {name=l26 lab=sn}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -400 0 0 {name=M5 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l27 lab=sp}
C {lab_pin.sym} 780 -400 0 0 {name=l28 lab=rate}
C {lab_pin.sym} 820 -370 0 1 {name=l29 lab=capp}
C {lab_pin.sym} 820 -400 0 1 {name=l30 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 -280 0 0 {name=C2 model=cap_cmim w=6.4e-6 l=6.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -310 0 1 {name=l31 lab=capp}
C {lab_pin.sym} 800 -250 0 1 {name=l32 lab=capn}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -160 0 0 {name=M6 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -190 0 1 {name=l33 lab=sn}
C {lab_pin.sym} 780 -160 0 0 {name=l34 lab=rate}
C {lab_pin.sym} 820 -130 0 1 {name=l35 lab=capn}
C {lab_pin.sym} 820 -160 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l61 lab=capp}
C {lab_pin.sym} 780 0 0 0 {name=l62 lab=rateb}
C {lab_pin.sym} 820 30 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 110 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 80 0 1 {name=l65 lab=capn}
C {lab_pin.sym} 780 110 0 0 {name=l66 lab=rateb}
C {lab_pin.sym} 820 140 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 820 110 0 1 {name=l68 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 -400 0 0 {name=R5 w=2e-6 l=5.07e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -430 0 1 {name=l37 lab=sp}
C {lab_pin.sym} 1200 -370 0 1 {name=l38 lab=lowp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -290 0 0 {name=M7 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -320 0 1 {name=l39 lab=lowp}
C {lab_pin.sym} 1180 -290 0 0 {name=l40 lab=rateb}
C {lab_pin.sym} 1220 -260 0 1 {name=l41 lab=lown}
C {lab_pin.sym} 1220 -290 0 1 {name=l42 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 -180 0 0 {name=R6 w=2e-6 l=5.07e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -210 0 1 {name=l43 lab=lown}
C {lab_pin.sym} 1200 -150 0 1 {name=l44 lab=sn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l45 lab=rateb}
C {lab_pin.sym} 1180 0 0 0 {name=l46 lab=rate}
C {lab_pin.sym} 1220 -30 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 110 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 80 0 1 {name=l49 lab=rateb}
C {lab_pin.sym} 1180 110 0 0 {name=l50 lab=rate}
C {lab_pin.sym} 1220 140 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1220 110 0 1 {name=l52 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 -400 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 -430 0 1 {name=l53 lab=outp}
C {lab_pin.sym} 1600 -370 0 1 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 -400 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1700 -430 0 1 {name=l55 lab=outn}
C {lab_pin.sym} 1700 -370 0 1 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 -280 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 -310 0 1 {name=l57 lab=sp}
C {lab_pin.sym} 1600 -250 0 1 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 -280 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1700 -310 0 1 {name=l59 lab=sn}
C {lab_pin.sym} 1700 -250 0 1 {name=l60 lab=vss}
