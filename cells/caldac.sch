v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

T {LOCAL REFERENCE} -40 -480 0 0 0.3 0.3 {}
T {about 14 uA copy of pbias, a unit of about 1.8 uA so that the range covers the untrimmed offset in both modes} 60 -410 0 0 0.15 0.15 {}
T {1:1 mirror} 60 -190 0 0 0.15 0.15 {}
T {eight units} 60 -80 0 0 0.15 0.15 {}
T {wiring} 60 30 0 0 0.15 0.15 {}
T {BIT 0} 360 -480 0 0 0.3 0.3 {}
T {1 unit, fingers of 2u, low Vdsat} 460 -410 0 0 0.15 0.15 {}
T {code high steers to outp} 460 -300 0 0 0.15 0.15 {}
T {triode switch, as small as a drop of about 30 mV allows, so that its source node leaves the output above a few hundred MHz} 460 -280 0 0 0.15 0.15 {}
T {local inverter} 460 -80 0 0 0.15 0.15 {}
T {BIT 1} 760 -480 0 0 0.3 0.3 {}
T {2 units, fingers of 2u, low Vdsat} 860 -410 0 0 0.15 0.15 {}
T {code high steers to outp} 860 -300 0 0 0.15 0.15 {}
T {triode switch, as small as a drop of about 60 mV allows, so that its source node leaves the output above a few hundred MHz} 860 -280 0 0 0.15 0.15 {}
T {local inverter} 860 -80 0 0 0.15 0.15 {}
T {BIT 2} 1160 -480 0 0 0.3 0.3 {}
T {4 units, fingers of 2u, low Vdsat} 1260 -410 0 0 0.15 0.15 {}
T {code high steers to outp} 1260 -300 0 0 0.15 0.15 {}
T {triode switch, as small as a drop of about 70 mV allows, so that its source node leaves the output above a few hundred MHz} 1260 -280 0 0 0.15 0.15 {}
T {local inverter} 1260 -80 0 0 0.15 0.15 {}
T {BIT 3} 1560 -480 0 0 0.3 0.3 {}
T {8 units, fingers of 2u, low Vdsat} 1660 -410 0 0 0.15 0.15 {}
T {code high steers to outp} 1660 -300 0 0 0.15 0.15 {}
T {triode switch, as small as a drop of about 85 mV allows, so that its source node leaves the output above a few hundred MHz} 1660 -280 0 0 0.15 0.15 {}
T {local inverter} 1660 -80 0 0 0.15 0.15 {}
T {BIT 4} 1960 -480 0 0 0.3 0.3 {}
T {16 units, fingers of 2u, low Vdsat} 2060 -410 0 0 0.15 0.15 {}
T {code high steers to outp} 2060 -300 0 0 0.15 0.15 {}
T {triode switch, as small as a drop of about 85 mV allows, so that its source node leaves the output above a few hundred MHz} 2060 -280 0 0 0.15 0.15 {}
T {local inverter} 2060 -80 0 0 0.15 0.15 {}
T {BIT 5} 2360 -480 0 0 0.3 0.3 {}
T {32 units, fingers of 2u, low Vdsat} 2460 -410 0 0 0.15 0.15 {}
T {code high steers to outp} 2460 -300 0 0 0.15 0.15 {}
T {triode switch, as small as a drop of about 85 mV allows, so that its source node leaves the output above a few hundred MHz} 2460 -280 0 0 0.15 0.15 {}
T {local inverter} 2460 -80 0 0 0.15 0.15 {}
T {HALF STEP} 2760 -480 0 0 0.3 0.3 {}
T {1 unit, matches bit 0} 2860 -410 0 0 0.15 0.15 {}
T {half high steers to outp} 2860 -300 0 0 0.15 0.15 {}
T {sized as bit 0} 2860 -280 0 0 0.15 0.15 {}
T {dump to vss while searching} 2860 -190 0 0 0.15 0.15 {}
T {keeps the source saturated} 2860 -170 0 0 0.15 0.15 {}
T {local inverter} 2860 -80 0 0 0.15 0.15 {}
T {OUTPUT WIRING} 3160 -480 0 0 0.3 0.3 {}
T {route to the s2d loads} 3260 -410 0 0 0.15 0.15 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=code[5]}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=code[4]}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=code[3]}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=code[2]}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=code[1]}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=code[0]}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=half}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=outp}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=outn}
C {iopin.sym} -400 -40 0 0 {name=p10 lab=pbias}
C {iopin.sym} -400 0 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M0 w=2.56u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l1 lab=nref}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -290 0 0 {name=M1 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -320 0 1 {name=l5 lab=nref}
C {lab_pin.sym} -20 -290 0 0 {name=l6 lab=nref}
C {lab_pin.sym} 20 -260 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -290 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -180 0 0 {name=M2 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l9 lab=pref}
C {lab_pin.sym} -20 -180 0 0 {name=l10 lab=nref}
C {lab_pin.sym} 20 -150 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -180 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -70 0 0 {name=M3 w=16u l=1u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -40 0 1 {name=l13 lab=pref}
C {lab_pin.sym} -20 -70 0 0 {name=l14 lab=pref}
C {lab_pin.sym} 20 -100 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 20 -70 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 0 40 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 10 0 1 {name=l17 lab=pref}
C {lab_pin.sym} 0 70 0 1 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MS0 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -370 0 1 {name=l27 lab=sb0}
C {lab_pin.sym} 380 -400 0 0 {name=l28 lab=pref}
C {lab_pin.sym} 420 -430 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 420 -400 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -290 0 0 {name=MP0 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -260 0 1 {name=l31 lab=outp}
C {lab_pin.sym} 380 -290 0 0 {name=l32 lab=codeb0}
C {lab_pin.sym} 420 -320 0 1 {name=l33 lab=sb0}
C {lab_pin.sym} 420 -290 0 1 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -180 0 0 {name=MN0 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -150 0 1 {name=l35 lab=outn}
C {lab_pin.sym} 380 -180 0 0 {name=l36 lab=code[0]}
C {lab_pin.sym} 420 -210 0 1 {name=l37 lab=sb0}
C {lab_pin.sym} 420 -180 0 1 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -70 0 0 {name=MI0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -40 0 1 {name=l39 lab=codeb0}
C {lab_pin.sym} 380 -70 0 0 {name=l40 lab=code[0]}
C {lab_pin.sym} 420 -100 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 420 -70 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 40 0 0 {name=MJ0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 10 0 1 {name=l43 lab=codeb0}
C {lab_pin.sym} 380 40 0 0 {name=l44 lab=code[0]}
C {lab_pin.sym} 420 70 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 420 40 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MS1 w=4u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -370 0 1 {name=l47 lab=sb1}
C {lab_pin.sym} 780 -400 0 0 {name=l48 lab=pref}
C {lab_pin.sym} 820 -430 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 820 -400 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -290 0 0 {name=MP1 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -260 0 1 {name=l51 lab=outp}
C {lab_pin.sym} 780 -290 0 0 {name=l52 lab=codeb1}
C {lab_pin.sym} 820 -320 0 1 {name=l53 lab=sb1}
C {lab_pin.sym} 820 -290 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -180 0 0 {name=MN1 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -150 0 1 {name=l55 lab=outn}
C {lab_pin.sym} 780 -180 0 0 {name=l56 lab=code[1]}
C {lab_pin.sym} 820 -210 0 1 {name=l57 lab=sb1}
C {lab_pin.sym} 820 -180 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -70 0 0 {name=MI1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -40 0 1 {name=l59 lab=codeb1}
C {lab_pin.sym} 780 -70 0 0 {name=l60 lab=code[1]}
C {lab_pin.sym} 820 -100 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 820 -70 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 40 0 0 {name=MJ1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 10 0 1 {name=l63 lab=codeb1}
C {lab_pin.sym} 780 40 0 0 {name=l64 lab=code[1]}
C {lab_pin.sym} 820 70 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 820 40 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MS2 w=8u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -370 0 1 {name=l67 lab=sb2}
C {lab_pin.sym} 1180 -400 0 0 {name=l68 lab=pref}
C {lab_pin.sym} 1220 -430 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1220 -400 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -290 0 0 {name=MP2 w=0.5u l=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -260 0 1 {name=l71 lab=outp}
C {lab_pin.sym} 1180 -290 0 0 {name=l72 lab=codeb2}
C {lab_pin.sym} 1220 -320 0 1 {name=l73 lab=sb2}
C {lab_pin.sym} 1220 -290 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -180 0 0 {name=MN2 w=0.5u l=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -150 0 1 {name=l75 lab=outn}
C {lab_pin.sym} 1180 -180 0 0 {name=l76 lab=code[2]}
C {lab_pin.sym} 1220 -210 0 1 {name=l77 lab=sb2}
C {lab_pin.sym} 1220 -180 0 1 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -70 0 0 {name=MI2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -40 0 1 {name=l79 lab=codeb2}
C {lab_pin.sym} 1180 -70 0 0 {name=l80 lab=code[2]}
C {lab_pin.sym} 1220 -100 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1220 -70 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 40 0 0 {name=MJ2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 10 0 1 {name=l83 lab=codeb2}
C {lab_pin.sym} 1180 40 0 0 {name=l84 lab=code[2]}
C {lab_pin.sym} 1220 70 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1220 40 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=MS3 w=16u l=1u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -370 0 1 {name=l87 lab=sb3}
C {lab_pin.sym} 1580 -400 0 0 {name=l88 lab=pref}
C {lab_pin.sym} 1620 -430 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1620 -400 0 1 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -290 0 0 {name=MP3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -260 0 1 {name=l91 lab=outp}
C {lab_pin.sym} 1580 -290 0 0 {name=l92 lab=codeb3}
C {lab_pin.sym} 1620 -320 0 1 {name=l93 lab=sb3}
C {lab_pin.sym} 1620 -290 0 1 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -180 0 0 {name=MN3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -150 0 1 {name=l95 lab=outn}
C {lab_pin.sym} 1580 -180 0 0 {name=l96 lab=code[3]}
C {lab_pin.sym} 1620 -210 0 1 {name=l97 lab=sb3}
C {lab_pin.sym} 1620 -180 0 1 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -70 0 0 {name=MI3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -40 0 1 {name=l99 lab=codeb3}
C {lab_pin.sym} 1580 -70 0 0 {name=l100 lab=code[3]}
C {lab_pin.sym} 1620 -100 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1620 -70 0 1 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 40 0 0 {name=MJ3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 10 0 1 {name=l103 lab=codeb3}
C {lab_pin.sym} 1580 40 0 0 {name=l104 lab=code[3]}
C {lab_pin.sym} 1620 70 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 1620 40 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -400 0 0 {name=MS4 w=32u l=1u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -370 0 1 {name=l107 lab=sb4}
C {lab_pin.sym} 1980 -400 0 0 {name=l108 lab=pref}
C {lab_pin.sym} 2020 -430 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 2020 -400 0 1 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -290 0 0 {name=MP4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -260 0 1 {name=l111 lab=outp}
C {lab_pin.sym} 1980 -290 0 0 {name=l112 lab=codeb4}
C {lab_pin.sym} 2020 -320 0 1 {name=l113 lab=sb4}
C {lab_pin.sym} 2020 -290 0 1 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -180 0 0 {name=MN4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -150 0 1 {name=l115 lab=outn}
C {lab_pin.sym} 1980 -180 0 0 {name=l116 lab=code[4]}
C {lab_pin.sym} 2020 -210 0 1 {name=l117 lab=sb4}
C {lab_pin.sym} 2020 -180 0 1 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -70 0 0 {name=MI4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -40 0 1 {name=l119 lab=codeb4}
C {lab_pin.sym} 1980 -70 0 0 {name=l120 lab=code[4]}
C {lab_pin.sym} 2020 -100 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 2020 -70 0 1 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 40 0 0 {name=MJ4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 10 0 1 {name=l123 lab=codeb4}
C {lab_pin.sym} 1980 40 0 0 {name=l124 lab=code[4]}
C {lab_pin.sym} 2020 70 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 2020 40 0 1 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -400 0 0 {name=MS5 w=64u l=1u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -370 0 1 {name=l127 lab=sb5}
C {lab_pin.sym} 2380 -400 0 0 {name=l128 lab=pref}
C {lab_pin.sym} 2420 -430 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 2420 -400 0 1 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -290 0 0 {name=MP5 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -260 0 1 {name=l131 lab=outp}
C {lab_pin.sym} 2380 -290 0 0 {name=l132 lab=codeb5}
C {lab_pin.sym} 2420 -320 0 1 {name=l133 lab=sb5}
C {lab_pin.sym} 2420 -290 0 1 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -180 0 0 {name=MN5 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -150 0 1 {name=l135 lab=outn}
C {lab_pin.sym} 2380 -180 0 0 {name=l136 lab=code[5]}
C {lab_pin.sym} 2420 -210 0 1 {name=l137 lab=sb5}
C {lab_pin.sym} 2420 -180 0 1 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -70 0 0 {name=MI5 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -40 0 1 {name=l139 lab=codeb5}
C {lab_pin.sym} 2380 -70 0 0 {name=l140 lab=code[5]}
C {lab_pin.sym} 2420 -100 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 2420 -70 0 1 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 40 0 0 {name=MJ5 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 10 0 1 {name=l143 lab=codeb5}
C {lab_pin.sym} 2380 40 0 0 {name=l144 lab=code[5]}
C {lab_pin.sym} 2420 70 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 2420 40 0 1 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -400 0 0 {name=MSH w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -370 0 1 {name=l151 lab=sbh}
C {lab_pin.sym} 2780 -400 0 0 {name=l152 lab=pref}
C {lab_pin.sym} 2820 -430 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 2820 -400 0 1 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -290 0 0 {name=MPH w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -260 0 1 {name=l155 lab=outp}
C {lab_pin.sym} 2780 -290 0 0 {name=l156 lab=halfb}
C {lab_pin.sym} 2820 -320 0 1 {name=l157 lab=sbh}
C {lab_pin.sym} 2820 -290 0 1 {name=l158 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -180 0 0 {name=MDH w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -150 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 2780 -180 0 0 {name=l160 lab=half}
C {lab_pin.sym} 2820 -210 0 1 {name=l161 lab=sbh}
C {lab_pin.sym} 2820 -180 0 1 {name=l162 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -70 0 0 {name=MIH w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -40 0 1 {name=l163 lab=halfb}
C {lab_pin.sym} 2780 -70 0 0 {name=l164 lab=half}
C {lab_pin.sym} 2820 -100 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 2820 -70 0 1 {name=l166 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 40 0 0 {name=MJH w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 10 0 1 {name=l167 lab=halfb}
C {lab_pin.sym} 2780 40 0 0 {name=l168 lab=half}
C {lab_pin.sym} 2820 70 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 2820 40 0 1 {name=l170 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3200 -400 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3200 -430 0 1 {name=l147 lab=outp}
C {lab_pin.sym} 3200 -370 0 1 {name=l148 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3200 -290 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3200 -320 0 1 {name=l149 lab=outn}
C {lab_pin.sym} 3200 -260 0 1 {name=l150 lab=vss}
