* TRIM SEARCH
* Binary search of the arming code on a 1 fC injection, one trial a bit, recorded in the
* file named by $trim_record. Each trial starts afresh and decides on the largest v(arm),
* because a crossing measure that fails keeps its old value and would read a silent trial
* as fired.
* A vector missing from the current plot is looked up in const, so every verdict is set to
* an impossible -1 there before its transient. A trial whose run stopped early or whose
* measure failed is recorded as invalid, and the post fails on it. A code whose threshold
* lies below the resting input keeps arm high before the strobe; that counts as fired, and
* the post fails only if the final code is such a code.
* A trial decides on the peak of a pulse some nanoseconds wide, so it runs with 100 ps steps;
* at 20 ps it took three times as long and gave the same verdicts.
* The supply level is read off its source, so no operating point is spent on it: the whole
* pixel's takes 4 to 34 s of gmin and source stepping.
let supply_now = @vdd[dc]
set supply = "$&supply_now"
setplot const
let code = 0
let weight = 16
let applied = 0
let valid = 0
echo "trial arm_peak arm_before t_end" > $trim_record
dowhile applied eq 0

  * a trial per bit, then one pass that applies the final code
  if weight ge 1
    let trial = code + weight
  else
    let trial = code
    let applied = 1
  end
  let bit4 = floor(trial / 16)
  let bit3 = floor(trial / 8) - 2 * floor(trial / 16)
  let bit2 = floor(trial / 4) - 2 * floor(trial / 8)
  let bit1 = floor(trial / 2) - 2 * floor(trial / 4)
  let bit0 = trial - 2 * floor(trial / 2)
  alterparam b4 = $&bit4
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0

  if applied eq 0
    alterparam strobe_on = 1
    alterparam charge = 0
    setplot const
    let arm_peak = -1
    let arm_before = -1
    let t_end = -1
    reset
    tran 100p 60n
    meas tran arm_peak max v(arm) from=21n to=60n
    meas tran arm_before max v(arm) from=10n to=19.5n
    let t_end = time[length(time) - 1]
    set arm_peak = "$&arm_peak"
    set arm_before = "$&arm_before"
    set t_end = "$&t_end"
    setplot const
    let arm_peak = $arm_peak
    let arm_before = $arm_before
    let t_end = $t_end
    echo "$&trial $&arm_peak $&arm_before $&t_end" >> $trim_record
    if arm_peak ge 0 and arm_before ge 0 and t_end gt 59.9n
      let valid = valid + 1
      if arm_peak gt $supply / 2
        let code = trial
      end
    end
    destroy all
    let weight = weight / 2
  end
end
alterparam strobe_on = 0
echo "code $&code" >> $trim_record
echo "trim_code = $&code"
echo "trim_valid_trials = $&valid"
