* Florga core: input stage and single-to-differential pair

.subckt core in vrgc vref outp outn nbias pbias vdd vss
xrgc in vrgc nbias pbias vdd vss rgc
xs2d vrgc vref outp outn nbias vdd vss s2d
.ends core
