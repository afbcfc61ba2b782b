v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BENCH CURRENT MIRROR} -40 -380 0 0 0.3 0.3 {}
T {REPLICA LOOP} 360 -380 0 0 0.3 0.3 {}
T {50 uA at 12.5 uA/um, Vdsat about 0.2 V} 40 -300 0 0 0.15 0.15 {}
T {filters bench noise, about 16 MHz} 40 -160 0 0 0.15 0.15 {}
T {reference 0.25 V, ratio of equal-width rppd} 360 -300 0 0 0.15 0.15 {}
T {OTA tail 25 uA} 760 -300 0 0 0.15 0.15 {}
T {PMOS pair, input near 0.25 V} 760 -100 0 0 0.15 0.15 {}
T {Cc sets the dominant pole, loop crosses near 10 MHz} 1160 -100 0 0 0.15 0.15 {}
T {pbias copies carry 6.25 uA/um at l=0.5u} 1160 100 0 0 0.15 0.15 {}
T {replica of the rgc level-shift rppd, 10 kohm} 1560 100 0 0 0.15 0.15 {}
T {LEVEL-SHIFT BIAS} 1960 -380 0 0 0.3 0.3 {}
T {half of M0, gate on ibias to avoid the ripple on nbias} 2040 -300 0 0 0.15 0.15 {}
T {cascode holds the M11 drain, 25 uA whatever vdd} 2040 -180 0 0 0.15 0.15 {}
T {same density as M9, rgc takes 28 uA} 2040 -60 0 0 0.15 0.15 {}
T {CASCODE BIAS} 2360 -380 0 0 0.3 0.3 {}
T {copy of M12 at l=2u, about 3 uA} 2440 -300 0 0 0.15 0.15 {}
T {start-up leak from pbias, about 1 uA, shortens start-up} 2440 -180 0 0 0.15 0.15 {}
T {long diode, cascode gate near 0.8 V} 2440 -60 0 0 0.15 0.15 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=ibias}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=nbias}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=pbias}
C {iopin.sym} -400 -180 0 0 {name=p6 lab=pshift}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -260 0 0 {name=M0 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -290 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 -260 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -230 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -260 0 1 {name=l4 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -120 0 0 {name=R1 w=0.5e-6 l=19.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -150 0 1 {name=l5 lab=ibias}
C {lab_pin.sym} 0 -90 0 1 {name=l6 lab=nbias}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l7 lab=nbias}
C {lab_pin.sym} 0 30 0 1 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 400 -260 0 0 {name=R2 w=0.5e-6 l=74e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -290 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 400 -230 0 1 {name=l10 lab=vref}
C {sg13g2_pr/rppd.sym} 400 -120 0 0 {name=R3 w=0.5e-6 l=19.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -150 0 1 {name=l11 lab=vref}
C {lab_pin.sym} 400 -90 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 40 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 10 0 1 {name=l13 lab=ptail}
C {lab_pin.sym} 380 40 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 420 70 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 40 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -260 0 0 {name=M2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -290 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 780 -260 0 0 {name=l18 lab=ptail}
C {lab_pin.sym} 820 -230 0 1 {name=l19 lab=ptail}
C {lab_pin.sym} 820 -260 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -160 0 0 {name=M3 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -190 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 780 -160 0 0 {name=l22 lab=ptail}
C {lab_pin.sym} 820 -130 0 1 {name=l23 lab=otas}
C {lab_pin.sym} 820 -160 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -40 0 0 {name=M4 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -70 0 1 {name=l25 lab=otas}
C {lab_pin.sym} 780 -40 0 0 {name=l26 lab=vref}
C {lab_pin.sym} 820 -10 0 1 {name=l27 lab=otad}
C {lab_pin.sym} 820 -40 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 60 0 0 {name=M5 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l29 lab=otas}
C {lab_pin.sym} 780 60 0 0 {name=l30 lab=vrep}
C {lab_pin.sym} 820 90 0 1 {name=l31 lab=otao}
C {lab_pin.sym} 820 60 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 180 0 0 {name=M6 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 150 0 1 {name=l33 lab=otad}
C {lab_pin.sym} 780 180 0 0 {name=l34 lab=otad}
C {lab_pin.sym} 820 210 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 820 180 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 280 0 0 {name=M7 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 250 0 1 {name=l37 lab=otao}
C {lab_pin.sym} 780 280 0 0 {name=l38 lab=otad}
C {lab_pin.sym} 820 310 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 820 280 0 1 {name=l40 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 -40 0 0 {name=C2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -70 0 1 {name=l41 lab=otao}
C {lab_pin.sym} 1200 -10 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 180 0 0 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 150 0 1 {name=l43 lab=pbias}
C {lab_pin.sym} 1180 180 0 0 {name=l44 lab=otao}
C {lab_pin.sym} 1220 210 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1220 180 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 60 0 0 {name=M9 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1180 60 0 0 {name=l48 lab=pbias}
C {lab_pin.sym} 1220 90 0 1 {name=l49 lab=pbias}
C {lab_pin.sym} 1220 60 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -40 0 0 {name=M10 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -70 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1580 -40 0 0 {name=l52 lab=pbias}
C {lab_pin.sym} 1620 -10 0 1 {name=l53 lab=vrep}
C {lab_pin.sym} 1620 -40 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/rppd.sym} 1600 80 0 0 {name=R4 w=0.5e-6 l=19.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 50 0 1 {name=l55 lab=vrep}
C {lab_pin.sym} 1600 110 0 1 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 80 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1800 50 0 1 {name=l57 lab=pbias}
C {lab_pin.sym} 1800 110 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -260 0 0 {name=M11 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -290 0 1 {name=l59 lab=sink}
C {lab_pin.sym} 1980 -260 0 0 {name=l60 lab=ibias}
C {lab_pin.sym} 2020 -230 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 2020 -260 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -140 0 0 {name=M13 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -170 0 1 {name=l69 lab=pshift}
C {lab_pin.sym} 1980 -140 0 0 {name=l70 lab=cascode}
C {lab_pin.sym} 2020 -110 0 1 {name=l71 lab=sink}
C {lab_pin.sym} 2020 -140 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -20 0 0 {name=M12 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -50 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1980 -20 0 0 {name=l64 lab=pshift}
C {lab_pin.sym} 2020 10 0 1 {name=l65 lab=pshift}
C {lab_pin.sym} 2020 -20 0 1 {name=l66 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 2200 -20 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2200 -50 0 1 {name=l67 lab=pshift}
C {lab_pin.sym} 2200 10 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -260 0 0 {name=M14 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -290 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 2380 -260 0 0 {name=l74 lab=pshift}
C {lab_pin.sym} 2420 -230 0 1 {name=l75 lab=cascode}
C {lab_pin.sym} 2420 -260 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -140 0 0 {name=M16 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -170 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 2380 -140 0 0 {name=l78 lab=pbias}
C {lab_pin.sym} 2420 -110 0 1 {name=l79 lab=cascode}
C {lab_pin.sym} 2420 -140 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -20 0 0 {name=M15 l=3.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -50 0 1 {name=l81 lab=cascode}
C {lab_pin.sym} 2380 -20 0 0 {name=l82 lab=cascode}
C {lab_pin.sym} 2420 10 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2420 -20 0 1 {name=l84 lab=vss}
