* three nets with known wiring
.subckt cell a b c vss
X0 a b c vss sg13_lv_nmos w=2u l=0.25u
C0 a vss 10f
C1 a b 2.5e-15
C2 b vss 1.2e-14
C3 c a 0.5f
.ends cell
