* Florga wire loads between blocks
* Lengths from the floorplan (layout/floorplan.tcl) at 0.1 fF per micron. The
* clock comes from the kit buffer, which the floorplan does not place, so its
* load stays an estimate.
* Used by spice/florga.spice and by the model bench's transistor chain.

.subckt wiring vrgc vref s2dp s2dn pa1p pa1n pa2p pa2n outp outn nbias pbias pshift clk vss
xwvrgc vrgc vss cparasitic c=0.8f
xwref vref vss cparasitic c=1.6f
xwdacp s2dp vss cparasitic c=6.4f
xwdacn s2dn vss cparasitic c=6.2f
xwpa1p pa1p vss cparasitic c=3.6f
xwpa1n pa1n vss cparasitic c=3.6f
xwpa2p pa2p vss cparasitic c=4.9f
xwpa2n pa2n vss cparasitic c=5.3f
xwoutp outp vss cparasitic c=4.6f
xwoutn outn vss cparasitic c=0.8f
xwnbias nbias vss cparasitic c=22.8f
xwpbias pbias vss cparasitic c=17.8f
xwpshift pshift vss cparasitic c=31.4f
xwclk clk vss cparasitic c=20f
.ends wiring

* Estimates until the floorplan places eq and the clock gate, at the same
* 0.1 fF per micron of a plausible length. eq's outputs run about 50 um to pa1,
* rate about 150 um from its buffer, cmpen about 50 um to the clock gate beside
* the clock buffer, and the gated clock as far as clk.
.subckt eq_wiring eqp eqn gclk rate cmpen vss
xweqp eqp vss cparasitic c=5f
xweqn eqn vss cparasitic c=5f
xwgclk gclk vss cparasitic c=20f
xwrate rate vss cparasitic c=15f
xwcmpen cmpen vss cparasitic c=5f
.ends eq_wiring
