v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LOW PASS} -40 -300 0 0 0.3 0.3 {}
T {20 kohm, no DC current} 40 -220 0 0 0.15 0.15 {}
T {3.25 pF, tau about 65 ns} 40 -80 0 0 0.15 0.15 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R1 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 1 {name=l1 lab=in}
C {lab_pin.sym} 0 -170 0 1 {name=l2 lab=out}
C {sg13g2_pr/cap_cmim.sym} 0 -60 0 0 {name=C1 model=cap_cmim w=46.3e-6 l=46.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -90 0 1 {name=l3 lab=out}
C {lab_pin.sym} 0 -30 0 1 {name=l4 lab=vss}
