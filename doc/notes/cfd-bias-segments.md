# Input bias segments and the crossing slope

The first long bias PMOS was five 60 um segments. In the cfd_block bench at tt, the slope of dp - dn at the 2.4 fC crossing fell from 4.6 to 3.7 mV/ns and the crossing moved 0.2 ns later.

The quasi-static MOS model puts half of a segment's channel capacitance on each terminal, so the segment next to dp loaded it with some 35 fF. The real channel is a distributed RC line that hides most of it at these frequencies.

We split the device into segments that shorten towards dp (45, 64, 64, 64, 32, 16, 8, 4, 2 and 1 um). This restored the slope to 4.6 mV/ns. The same layout is used for the offset loop filter next to zp and zn.
