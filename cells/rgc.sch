v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {COMMON GATE AND LOAD} -40 -380 0 0 0.3 0.3 {}
T {RD about 950 ohm, 0.29 V drop} 40 -300 0 0 0.15 0.15 {}
T {least gate area for the drop} 40 -160 0 0 0.15 0.15 {}
T {about 0.3 mA, low gate for ML1} 40 -140 0 0 0.15 0.15 {}
T {sink, about 650 ohm} 40 0 0 0 0.15 0.15 {}
T {FIRST BOOSTER} 360 -380 0 0 0.3 0.3 {}
T {300 uA, Vov near 0.14 V} 440 -300 0 0 0.15 0.15 {}
T {short channel, higher threshold} 440 -160 0 0 0.15 0.15 {}
T {gm raised with ML1} 440 -140 0 0 0.15 0.15 {}
T {LEVEL SHIFT} 760 -380 0 0 0.3 0.3 {}
T {pshift copy, 28 uA from ibias} 840 -300 0 0 0.15 0.15 {}
T {about 0.26 V, follows the rppd corner} 840 -160 0 0 0.15 0.15 {}
T {3.2 pF in three units, 5 MHz with RLS} 990 -160 0 0 0.15 0.15 {}
T {bottom plates on gb1, off the input} 990 -130 0 0 0.15 0.15 {}
T {SECOND BOOSTER AND RETURN} 1160 -380 0 0 0.3 0.3 {}
T {sole load, sets gp and A2} 1440 -300 0 0 0.15 0.15 {}
T {source at in, same density as M1} 1240 -160 0 0 0.15 0.15 {}
T {small, keeps its share low} 1240 0 0 0 0.15 0.15 {}
T {PBIAS LOW PASS} -40 220 0 0 0.3 0.3 {}
T {about 6.5 MHz, keeps bias noise out of band} 40 300 0 0 0.15 0.15 {}
T {ML1 BIAS} 560 220 0 0 0.3 0.3 {}
T {nbias copy, 100 uA} 640 440 0 0 0.15 0.15 {}
T {1:3 to ML1, same density} 640 300 0 0 0.15 0.15 {}
T {about 6.5 MHz like pbias} 840 300 0 0 0.15 0.15 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vrgc}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=nbias}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=pbias}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -260 0 0 {name=RD w=5e-6 l=18e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -290 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -230 0 1 {name=l2 lab=vrgc}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=M1 l=0.25u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l3 lab=vrgc}
C {lab_pin.sym} -20 -120 0 0 {name=l4 lab=g1}
C {lab_pin.sym} 20 -90 0 1 {name=l5 lab=in}
C {lab_pin.sym} 20 -120 0 1 {name=l6 lab=vss}
C {sg13g2_pr/rppd.sym} 0 40 0 0 {name=RS w=4e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 10 0 1 {name=l7 lab=in}
C {lab_pin.sym} 0 70 0 1 {name=l8 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -150 40 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -150 10 0 1 {name=l9 lab=in}
C {lab_pin.sym} -150 70 0 1 {name=l10 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -150 -260 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -150 -290 0 1 {name=l11 lab=vrgc}
C {lab_pin.sym} -150 -230 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -260 0 0 {name=ML1 l=0.3u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -290 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 380 -260 0 0 {name=l14 lab=pl1}
C {lab_pin.sym} 420 -230 0 1 {name=l15 lab=g1}
C {lab_pin.sym} 420 -260 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -120 0 0 {name=MB1 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -150 0 1 {name=l17 lab=g1}
C {lab_pin.sym} 380 -120 0 0 {name=l18 lab=gb1}
C {lab_pin.sym} 420 -90 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 420 -120 0 1 {name=l20 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 550 -120 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 550 -150 0 1 {name=l21 lab=g1}
C {lab_pin.sym} 550 -90 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -260 0 0 {name=MLS l=0.5u w=4.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -290 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 780 -260 0 0 {name=l24 lab=pbf}
C {lab_pin.sym} 820 -230 0 1 {name=l25 lab=gb1}
C {lab_pin.sym} 820 -260 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/rppd.sym} 800 -120 0 0 {name=RLS w=0.5e-6 l=19.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -150 0 1 {name=l27 lab=gb1}
C {lab_pin.sym} 800 -90 0 1 {name=l28 lab=in}
C {sg13g2_pr/cap_cmim.sym} 950 -120 0 0 {name=CLS1 model=cap_cmim w=26.5e-6 l=26.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 950 -150 0 1 {name=l29a lab=in}
C {lab_pin.sym} 950 -90 0 1 {name=l30a lab=gb1}
C {sg13g2_pr/cap_cmim.sym} 1010 -120 0 0 {name=CLS2 model=cap_cmim w=26.5e-6 l=26.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1010 -150 0 1 {name=l29b lab=in}
C {lab_pin.sym} 1010 -90 0 1 {name=l30b lab=gb1}
C {sg13g2_pr/cap_cmim.sym} 1070 -120 0 0 {name=CLS3 model=cap_cmim w=26.5e-6 l=26.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1070 -150 0 1 {name=l29c lab=in}
C {lab_pin.sym} 1070 -90 0 1 {name=l30c lab=gb1}
C {sg13g2_pr/rppd.sym} 1400 -260 0 0 {name=R2 w=0.5e-6 l=16.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -290 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1400 -230 0 1 {name=l36 lab=gp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -120 0 0 {name=MB2 l=0.25u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -150 0 1 {name=l37 lab=gp}
C {lab_pin.sym} 1180 -120 0 0 {name=l38 lab=g1}
C {lab_pin.sym} 1220 -90 0 1 {name=l39 lab=in}
C {lab_pin.sym} 1220 -120 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 40 0 0 {name=MP1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 10 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1180 40 0 0 {name=l42 lab=gp}
C {lab_pin.sym} 1220 70 0 1 {name=l43 lab=in}
C {lab_pin.sym} 1220 40 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1400 -120 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 -150 0 1 {name=l45 lab=gp}
C {lab_pin.sym} 1400 -90 0 1 {name=l46 lab=vss}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=RPB w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 290 0 1 {name=l47 lab=pbias}
C {lab_pin.sym} 0 350 0 1 {name=l48 lab=pbf}
C {sg13g2_pr/cap_cmim.sym} 200 320 0 0 {name=CPB model=cap_cmim w=28.5e-6 l=28.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 290 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 200 350 0 1 {name=l50 lab=pbf}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 320 0 0 {name=MDL l=0.3u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 290 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 580 320 0 0 {name=l52 lab=pdl}
C {lab_pin.sym} 620 350 0 1 {name=l53 lab=pdl}
C {lab_pin.sym} 620 320 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 460 0 0 {name=MNL l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 1 {name=l55 lab=pdl}
C {lab_pin.sym} 580 460 0 0 {name=l56 lab=nbias}
C {lab_pin.sym} 620 490 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 620 460 0 1 {name=l58 lab=vss}
C {sg13g2_pr/rppd.sym} 800 320 0 0 {name=RML w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 290 0 1 {name=l59 lab=pdl}
C {lab_pin.sym} 800 350 0 1 {name=l60 lab=pl1}
C {sg13g2_pr/cap_cmim.sym} 1000 320 0 0 {name=CML model=cap_cmim w=28.5e-6 l=28.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 290 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1000 350 0 1 {name=l62 lab=pl1}
