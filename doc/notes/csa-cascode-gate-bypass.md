# CSA cascode gate bypass

The first complete preamplifier crossed over at only 120 MHz in `csa_loop` at tt, and the 100 ps charge in `csa_block` rose in 2.7 ns. The cascode gate `vcp` came straight from a PMOS diode carrying 2 uA, some 40 kohm, so the cascode's gate-source capacitance dragged the gate along with its source. The cascode then had little effective gm, node `c` swung several times the input and the input device's Cgd was multiplied accordingly.

We bypassed `vcp` to vdd and `vcn` to vss with 0.5 pF MIM capacitors, and the crossover went to 250 MHz at tt with the same currents. The `vcp` bypass later grew to 1 pF to cut the noise that `vcp` passes on to the steal reference.
