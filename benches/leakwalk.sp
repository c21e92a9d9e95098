leakwalk: 2.4 fC hit time at 700 nA against 0 nA, each trimmed from its own operating point
.param ileak=0 charge=0 tq=10n vcal_level=0.1 strobe_on=0 tstrobe=20n
.param b4=1 b3=0 b2=0 b1=0 b0=0
.include benches/cells.inc
.include benches/harness.inc
.include benches/pins.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "tq 10e-9" > leakwalk_meta.txt
foreach leak 0 700
  let leak_amps = $leak * 1e-9
  alterparam ileak = $&leak_amps
  reset
  set trim_record = leakwalk_trim_{$leak}na.txt
  .include benches/trim_search.inc
  alterparam charge = 2.4e-15
  reset
  save v(hit) v(arm) v(xpix.zp) v(xpix.zn) v(xpix.dp) v(xpix.dn)
  tran 40p 24n
  wrdata leakwalk_{$leak}na.txt v(hit) v(arm) v(xpix.zp) v(xpix.zn) v(xpix.dp) v(xpix.dn)
  destroy all
end
.endc
.end
