v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LOADS} -40 -500 0 0 0.3 0.3 {}
T {PAIR} -40 -290 0 0 0.3 0.3 {}
T {DEGENERATION} 360 -290 0 0 0.3 0.3 {}
T {SPLIT TAILS} -40 -80 0 0 0.3 0.3 {}
T {WIRING} 660 -500 0 0 0.3 0.3 {}
T {RL for about +3 dB, lowered from 4 um to pay for the drawn blocks' wiring} 60 -420 0 0 0.15 0.15 {}
T {l=0.15u, Vgs low enough for the tail} 60 -230 0 0 0.15 0.15 {}
T {narrow, light load on the stage before} 60 -210 0 0 0.15 0.15 {}
T {Rs 100 ohm sets the low-frequency gain} 440 -160 0 0 0.15 0.15 {}
T {zero near 0.4 GHz, below the lowered load pole,} 440 -130 0 0 0.15 0.15 {}
T {offsets the input stage roll-off} 440 -110 0 0 0.15 0.15 {}
T {0.4 mA nbias copy per side} 60 40 0 0 0.15 0.15 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=outp}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=nbias}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=R1 w=2e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -370 0 1 {name=l2 lab=outn}
C {sg13g2_pr/rppd.sym} 200 -400 0 0 {name=R2 w=2e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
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
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=R3 w=4e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -230 0 1 {name=l13 lab=sp}
C {lab_pin.sym} 400 -170 0 1 {name=l14 lab=sn}
C {sg13g2_pr/cap_cmim.sym} 500 -200 0 0 {name=C1 model=cap_cmim w=47e-6 l=47e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -230 0 1 {name=l15 lab=sp}
C {lab_pin.sym} 500 -170 0 1 {name=l16 lab=sn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3 l=0.5u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l17 lab=sp}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 20 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M4 l=0.5u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l21 lab=sn}
C {lab_pin.sym} 180 0 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} 220 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 -400 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 700 -430 0 1 {name=l25 lab=outp}
C {lab_pin.sym} 700 -370 0 1 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 -400 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 -430 0 1 {name=l27 lab=outn}
C {lab_pin.sym} 800 -370 0 1 {name=l28 lab=vss}
