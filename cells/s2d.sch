v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LOADS} -40 -500 0 0 0.3 0.3 {}
T {PAIR} -40 -290 0 0 0.3 0.3 {}
T {TAIL} -40 -80 0 0 0.3 0.3 {}
T {WIRING} 460 -500 0 0 0.3 0.3 {}
T {660 ohm, +8 dB with the pair gm} 60 -420 0 0 0.15 0.15 {}
T {DAC current lifts the common mode} 60 -390 0 0 0.15 0.15 {}
T {l=0.18u, lower Vth for tail margin} 60 -230 0 0 0.15 0.15 {}
T {input cap about 60 fF on vrgc} 60 -200 0 0 0.15 0.15 {}
T {0.8 mA, 30 times ntail's diode} 160 -10 0 0 0.15 0.15 {}
T {wide, Vov near 0.07 V at slow_cold} 160 10 0 0 0.15 0.15 {}
T {TAIL BIAS} 360 -80 0 0 0.3 0.3 {}
T {nbias copy, 25 uA} 440 170 0 0 0.15 0.15 {}
T {1:1 PMOS mirror} 440 -10 0 0 0.15 0.15 {}
T {tail's length, 1/30 of its width, sets ntail} 840 -10 0 0 0.15 0.15 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=inr}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=outp}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=nbias}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M1 l=0.18u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=outn}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M2 l=0.18u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 180 -200 0 0 {name=l6 lab=inr}
C {lab_pin.sym} 220 -170 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 220 -200 0 1 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=R1 w=2e-6 l=4.83e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 0 -370 0 1 {name=l10 lab=outn}
C {sg13g2_pr/rppd.sym} 200 -400 0 0 {name=R2 w=2e-6 l=4.83e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -430 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 200 -370 0 1 {name=l12 lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M3 l=0.5u w=240u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 80 0 0 0 {name=l14 lab=ntail}
C {lab_pin.sym} 120 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 120 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 -400 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 500 -430 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 500 -370 0 1 {name=l18 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 -400 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 -430 0 1 {name=l19 lab=outn}
C {lab_pin.sym} 600 -370 0 1 {name=l20 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 -200 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 -230 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 500 -170 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l23 lab=pmirror}
C {lab_pin.sym} 380 200 0 0 {name=l24 lab=nbias}
C {lab_pin.sym} 420 230 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 20 0 0 {name=M5 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -10 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 380 20 0 0 {name=l28 lab=pmirror}
C {lab_pin.sym} 420 50 0 1 {name=l29 lab=pmirror}
C {lab_pin.sym} 420 20 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 20 0 0 {name=M6 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -10 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 780 20 0 0 {name=l32 lab=pmirror}
C {lab_pin.sym} 820 50 0 1 {name=l33 lab=ntail}
C {lab_pin.sym} 820 20 0 1 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M7 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l35 lab=ntail}
C {lab_pin.sym} 780 200 0 0 {name=l36 lab=ntail}
C {lab_pin.sym} 820 230 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 -200 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 -230 0 1 {name=l39 lab=ntail}
C {lab_pin.sym} 600 -170 0 1 {name=l40 lab=vss}
