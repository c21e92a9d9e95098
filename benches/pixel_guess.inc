* OPERATING POINT GUESS FOR THE WHOLE PIXEL, INSTANCE xpix
* Included by benches/harness.inc and by the model bench's pixel deck.
* The filter and post-amplifier outputs are held only by pseudo-resistors and the offset loop.
* Started near their levels, Newton no longer falls into a state with the filter outputs at
* the rails, which the discriminator's high-gain converter otherwise allowed at ss_cold.
* The offset loop's filter nodes sit near zp and zn, and the first stage's outputs near
* 0.36 V under vdd. Without a guess there, the operating point at ss_hot with no leakage fell
* after failed gmin and source stepping into a state with zp and zn at the rails. The guess is
* sensitive: at vdd - 0.36 V that operating point failed outright, at vdd - 0.38 V it holds.
.nodeset v(xpix.dp)={0.56 * vdd} v(xpix.dn)={0.56 * vdd} v(xpix.zp)={vdd - 0.42} v(xpix.zn)={vdd - 0.42}
.nodeset v(xpix.xpostamp.filt_p)={vdd - 0.42} v(xpix.xpostamp.filt_n)={vdd - 0.42}
.nodeset v(xpix.xpostamp.mid_p)={vdd - 0.38} v(xpix.xpostamp.mid_n)={vdd - 0.38}
