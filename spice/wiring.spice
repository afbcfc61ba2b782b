* Florga wire loads between blocks
* Lengths from the floorplan (layout/floorplan.tcl) at 0.1 fF per micron. The
* clock comes from the kit buffer, which the floorplan does not place, so its
* load stays an estimate.
* Used by spice/florga.spice and by the model bench's transistor chain.

.subckt wiring vrgc vref s2dp s2dn pa1p pa1n pa2p pa2n outp outn nbias pbias pshift clk vss
xwvrgc vrgc vss cparasitic c=0.8f
xwref vref vss cparasitic c=1.6f
xwdacp s2dp vss cparasitic c=9.3f
xwdacn s2dn vss cparasitic c=9.8f
xwpa1p pa1p vss cparasitic c=3.6f
xwpa1n pa1n vss cparasitic c=3.6f
xwpa2p pa2p vss cparasitic c=8.2f
xwpa2n pa2n vss cparasitic c=8.6f
xwoutp outp vss cparasitic c=6.4f
xwoutn outn vss cparasitic c=2.0f
xwnbias nbias vss cparasitic c=22.2f
xwpbias pbias vss cparasitic c=17.8f
xwpshift pshift vss cparasitic c=31.4f
xwclk clk vss cparasitic c=20f
.ends wiring

* eq's outputs to pa1 are taken from the floorplan like the nets above. The
* floorplan does not place the kit cells, so rate, cmpen and the gated clock
* stay estimates at the same 0.1 fF per micron: rate about 150 um from its
* buffer, cmpen about 50 um to the clock gate beside the clock buffer, and the
* gated clock as far as clk.
.subckt eq_wiring eqp eqn gclk rate cmpen vss
xweqp eqp vss cparasitic c=5.5f
xweqn eqn vss cparasitic c=5.9f
xwgclk gclk vss cparasitic c=20f
xwrate rate vss cparasitic c=15f
xwcmpen cmpen vss cparasitic c=5f
.ends eq_wiring
