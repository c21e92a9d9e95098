walk: hit time from 2 to 20 fC after the pixel's own trim
.param ileak=0 charge=0 tq=10n vcal_level=0.1 strobe_on=0 tstrobe=20n
.param b4=1 b3=0 b2=0 b1=0 b0=0
.include benches/cells.inc
.include benches/harness.inc
.include benches/pins.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set trim_record = walk_trim.txt
.include benches/trim_search.inc

* CHARGES
* 40 ps steps put every hit at tt within 2 ps of its time at 10 ps steps, in half the run time.
echo "tq 10e-9" > walk_meta.txt
foreach q 2 3 5 10 20
  let q_coulomb = $q * 1e-15
  alterparam charge = $&q_coulomb
  reset
  save v(hit) v(arm) v(xpix.zp) v(xpix.zn) v(xpix.dp) v(xpix.dn) v(xpix.pa)
  tran 40p 24n
  wrdata walk_q{$q}.txt v(hit) v(arm) v(xpix.zp) v(xpix.zn) v(xpix.dp) v(xpix.dn) v(xpix.pa)
  destroy all
end
.endc
.end
