* NOISE OPERATING POINT
* Written from the op plot to the file named by $op_record, for the post to compare with the
* transient's start. A failed operating point can fall back to a state with the post-amplifier
* at its rails, which .noise takes as it is.
let zp_op = v(xpix.zp)
let zn_op = v(xpix.zn)
echo "zp $&zp_op" > $op_record
echo "zn $&zn_op" >> $op_record
