window: 2.4 fC charges inside the settling window after 2.4 and 20 fC, and 1.5 us after, against a lone one
.param ileak=0 charge=0 tq=10n vcal_level=0.1 strobe_on=0 tstrobe=20n
.param b4=1 b3=0 b2=0 b1=0 b0=0
.param early=0 tearly=200n large=20f small=2.4f
.param first1=1 inside1=1 later1=1 inside2=1 later2=1 first3=1 inside3=1 later3=1
.param first4=1 inside4=1 later4=1 inside5=1 later5=1
.include benches/cells.inc
.include benches/harness.inc
.include benches/pins.inc

* ARM FALL RUN
* a lone small charge at tq, then a large one at tearly
iearly 0 in pwl(0 0 {tearly} 0 {tearly + 10p} {2 * early / 3n} {tearly + 3n} 0)

* SEQUENCES
* A 20 fC charge (first1, first3, first4), a small one inside the window it opens and a small
* one 1.5 us later. The later charges of the first and fourth sequences are also the first
* charges of the second and fifth, with their own charges inside the window and 1.5 us after.
ifirst1 0 in pwl(0 0 {first1} 0 {first1 + 10p} {2 * large / 3n} {first1 + 3n} 0)
ifirst3 0 in pwl(0 0 {first3} 0 {first3 + 10p} {2 * large / 3n} {first3 + 3n} 0)
ifirst4 0 in pwl(0 0 {first4} 0 {first4 + 10p} {2 * large / 3n} {first4 + 3n} 0)
iinside1 0 in pwl(0 0 {inside1} 0 {inside1 + 10p} {2 * small / 3n} {inside1 + 3n} 0)
iinside2 0 in pwl(0 0 {inside2} 0 {inside2 + 10p} {2 * small / 3n} {inside2 + 3n} 0)
iinside3 0 in pwl(0 0 {inside3} 0 {inside3 + 10p} {2 * small / 3n} {inside3 + 3n} 0)
iinside4 0 in pwl(0 0 {inside4} 0 {inside4 + 10p} {2 * small / 3n} {inside4 + 3n} 0)
iinside5 0 in pwl(0 0 {inside5} 0 {inside5 + 10p} {2 * small / 3n} {inside5 + 3n} 0)
ilater1 0 in pwl(0 0 {later1} 0 {later1 + 10p} {2 * small / 3n} {later1 + 3n} 0)
ilater2 0 in pwl(0 0 {later2} 0 {later2 + 10p} {2 * small / 3n} {later2 + 3n} 0)
ilater3 0 in pwl(0 0 {later3} 0 {later3 + 10p} {2 * small / 3n} {later3 + 3n} 0)
ilater4 0 in pwl(0 0 {later4} 0 {later4 + 10p} {2 * small / 3n} {later4 + 3n} 0)
ilater5 0 in pwl(0 0 {later5} 0 {later5 + 10p} {2 * small / 3n} {later5 + 3n} 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set trim_record = window_trim.txt
.include benches/trim_search.inc

* ARM FALL AND REFERENCE
* The lone small charge from the operating point is the reference for every shift. The large
* charge lands inside the small one's window; its arm fall moves by a few nanoseconds at most.
let half_supply = $supply / 2
set half = "$&half_supply"
setplot const
let fall_small = -1
let fall_large = -1
alterparam charge = 2.4e-15
alterparam early = 20e-15
reset
save v(hit) v(arm) v(xpix.dp) v(xpix.dn) v(xpix.zp) v(xpix.zn)
tran 1n 0.9u
meas tran fall_small when v(arm)=$half fall=1 td=10n
meas tran fall_large when v(arm)=$half fall=1 td=200n
set fall_small = "$&fall_small"
set fall_large = "$&fall_large"
wrdata window_ref.txt v(hit) v(arm) v(xpix.dp) v(xpix.dn) v(xpix.zp) v(xpix.zn)
destroy all
setplot const
let fall_small = $fall_small - 10n
let fall_large = $fall_large - 200n

* IN-WINDOW TIMES
* The window opens when arm falls and lasts some microseconds. Within two fall times of the
* pulse (100 ns each) of that arm fall, a charge rides on the first one's tail, which is
* pile-up that no loop can take out, so the earliest charge comes 0.25 us after arm falls. The
* others come at 0.42 and 0.58 us, while dp - dn returns fastest and the loop lags it most.
* Every second charge, 1.5 us after one inside, lands in the window that this one opens. The
* next 20 fC comes 0.2 us after the last small charge, on less than a tenth of its tail. Five
* sequences keep the run within about 4 CPU minutes.
echo "tq 10e-9" > window_meta.txt
echo "fall_small $&fall_small" >> window_meta.txt
echo "fall_large $&fall_large" >> window_meta.txt
let times = vector(13)
let times[0] = 50n
let times[1] = times[0] + fall_large + 250n
let times[2] = times[1] + 1.5u
let times[3] = times[2] + fall_small + 250n
let times[4] = times[3] + 1.5u
let times[5] = times[4] + 200n
let times[6] = times[5] + fall_large + 420n
let times[7] = times[6] + 1.5u
let times[8] = times[7] + 200n
let times[9] = times[8] + fall_large + 580n
let times[10] = times[9] + 1.5u
let times[11] = times[10] + fall_small + 580n
let times[12] = times[11] + 1.5u
let slot = 0
foreach name first1 inside1 later1 inside2 later2 first3 inside3 later3 first4 inside4 later4 inside5 later5
  let value = times[slot]
  alterparam $name = $&value
  echo "$name $&value" >> window_meta.txt
  let slot = slot + 1
end
let stop = times[12] + 30n
set stop = "$&stop"

* SEQUENCES
alterparam charge = 0
alterparam early = 0
reset
save v(hit) v(arm) v(xpix.dp) v(xpix.dn) v(xpix.zp) v(xpix.zn)
tran 1n $stop
wrdata window.txt v(hit) v(arm) v(xpix.dp) v(xpix.dn) v(xpix.zp) v(xpix.zn)
.endc
.end
