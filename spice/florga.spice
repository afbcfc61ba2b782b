* Florga optical receiver front end

.include core.spice
.include wiring.spice

.subckt florga in outp outn ibias clkin clk code5 code4 code3 code2 code1 code0 half cmp cmpen rate vdd vss

* BIAS AND CORE
xbias ibias nbias pbias pshift vdd vss bias
xcore in vrgc vref s2dp s2dn nbias pshift vdd vss core
xreflp vrgc vref vdd vss reflp

* EQUALISER, POST-AMPLIFIERS AND BUFFER
xeq s2dp s2dn eqp eqn drate nbias vdd vss eq
xpa1 eqp eqn pa1p pa1n nbias vdd vss postamp
xpa2 pa1p pa1n pa2p pa2n nbias vdd vss postamp
xbuf pa2p pa2n outp outn nbias vdd vss outbuf

* OFFSET CALIBRATION
xdac dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dhalf s2dp s2dn pbias vdd vss caldac
* inputs crossed, so that cmp is high for a positive output after the inverter
xcomp outn outp gclk cmpraw vdd vss comp
xcmpinv cmp cmpraw vdd vss sg13g2_inv_1

* DIGITAL EDGE
xclkbuf clk clkin vdd vss sg13g2_buf_4
* The comparator's clock stops while cmpen is low, so that it kicks nothing
* onto the outputs while data is received. clk keeps running for the controller.
xclkgate gclk clk dcmpen vdd vss sg13g2_lgcp_1
xcmpen dcmpen cmpen vdd vss sg13g2_buf_2
xrate drate rate vdd vss sg13g2_buf_2
xcode5 dcode5 code5 vdd vss sg13g2_buf_2
xcode4 dcode4 code4 vdd vss sg13g2_buf_2
xcode3 dcode3 code3 vdd vss sg13g2_buf_2
xcode2 dcode2 code2 vdd vss sg13g2_buf_2
xcode1 dcode1 code1 vdd vss sg13g2_buf_2
xcode0 dcode0 code0 vdd vss sg13g2_buf_2
xhalf dhalf half vdd vss sg13g2_buf_2

* WIRING BETWEEN BLOCKS
xwiring vrgc vref s2dp s2dn pa1p pa1n pa2p pa2n outp outn nbias pbias pshift clk vss wiring
xwiringeq eqp eqn gclk drate dcmpen vss eq_wiring
.ends florga
