v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LOW PASS} -40 -300 0 0 0.3 0.3 {}
T {20 kohm, no DC current} 40 -220 0 0 0.15 0.15 {}
T {3.25 pF, tau about 65 ns} 40 -80 0 0 0.15 0.15 {}
T {area of a 46.3 um square, drawn narrow to fit beside C2} 40 -60 0 0 0.15 0.15 {}
T {SUPPLY REPLICA} 360 -300 0 0 0.3 0.3 {}
T {C1 returns to a copy of the ripple on vrgc} 440 -260 0 0 0.15 0.15 {}
T {about 4 ohm and 11.7 pF, so the later sections do not load it} 440 -220 0 0 0.15 0.15 {}
T {about 30 ohm and 1 pF, the three poles fitted together to the ripple on vrgc} 440 -120 0 0 0.15 0.15 {}
T {about 195 ohm, low because the pair's gate couples the tail's signal into vref} 440 -20 0 0 0.15 0.15 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -220 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R1 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 1 {name=l1 lab=in}
C {lab_pin.sym} 0 -170 0 1 {name=l2 lab=out}
C {sg13g2_pr/cap_cmim.sym} 0 -60 0 0 {name=C1 model=cap_cmim w=32e-6 l=66.99e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -90 0 1 {name=l3 lab=out}
C {lab_pin.sym} 0 -30 0 1 {name=l4 lab=replica}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=R2 w=50e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -230 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 400 -170 0 1 {name=l6 lab=replica1}
C {sg13g2_pr/cap_cmim.sym} 600 -200 0 0 {name=C2 model=cap_cmim w=75e-6 l=51.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -230 0 1 {name=l7 lab=replica1}
C {lab_pin.sym} 600 -170 0 1 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 -200 0 0 {name=C5 model=cap_cmim w=75e-6 l=51.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -230 0 1 {name=l17 lab=replica1}
C {lab_pin.sym} 700 -170 0 1 {name=l18 lab=vss}
T {C2 and C5 are the 88.3 um square in two, the kit's largest MIM being 5625 um2} 760 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=R3 w=13.5e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -130 0 1 {name=l9 lab=replica1}
C {lab_pin.sym} 400 -70 0 1 {name=l10 lab=replica2}
C {sg13g2_pr/cap_cmim.sym} 600 -100 0 0 {name=C3 model=cap_cmim w=25.7e-6 l=25.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -130 0 1 {name=l11 lab=replica2}
C {lab_pin.sym} 600 -70 0 1 {name=l12 lab=vss}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R4 w=2e-6 l=1.24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l13 lab=replica2}
C {lab_pin.sym} 400 30 0 1 {name=l14 lab=replica}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C4 model=cap_cmim w=7.6e-6 l=7.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l15 lab=replica}
C {lab_pin.sym} 600 30 0 1 {name=l16 lab=vss}
T {with the pair's gate, sets the last pole} 680 20 0 0 0.15 0.15 {}
T {7.6 um, tuned with eq in the chain at both rates, where the worst ripple lies near 1.7 GHz} 680 40 0 0 0.15 0.15 {}
