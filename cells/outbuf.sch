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
T {113 ohm, output CM near 1 V for the comparator} 60 -420 0 0 0.15 0.15 {}
T {pole 2.7 GHz into 400 fF plus comparator} 60 -390 0 0 0.15 0.15 {}
T {wide for tail margin, gain above 0 dB} 60 -230 0 0 0.15 0.15 {}
T {4 um fingers, fewer and wider, to shorten the pair's wiring} 60 -210 0 0 0.15 0.15 {}
T {2.6 mA nbias copy, saves tail headroom} 160 -10 0 0 0.15 0.15 {}
T {lines to the comparator} 460 -480 0 0 0.15 0.15 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=outp}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=nbias}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=R1 w=8e-6 l=3.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -370 0 1 {name=l2 lab=outn}
C {sg13g2_pr/rppd.sym} 200 -400 0 0 {name=R2 w=8e-6 l=3.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -430 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 200 -370 0 1 {name=l4 lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=outn}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M2 l=0.13u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 220 -170 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 220 -200 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M3 l=0.5u w=208u ng=104 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 80 0 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 120 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 120 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 -400 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 500 -430 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 500 -370 0 1 {name=l18 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 -400 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 -430 0 1 {name=l19 lab=outn}
C {lab_pin.sym} 600 -370 0 1 {name=l20 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 -200 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 500 -230 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 500 -170 0 1 {name=l22 lab=vss}
