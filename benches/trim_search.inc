* TRIM SEARCH
* Binary search of the arming code on a 1 fC injection, one trial a bit. Each trial
* starts afresh and decides on the largest v(arm), because a crossing measure that
* fails keeps its old value and would read a silent trial as fired.
op
let supply_now = v(vdd)
set supply = "$&supply_now"
setplot const
let code = 0
let weight = 16
let applied = 0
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
    reset
    tran 20p 60n
    meas tran arm_peak max v(arm) from=10n to=60n
    set arm_peak = "$&arm_peak"
    setplot const
    let arm_peak = $arm_peak
    if arm_peak gt $supply / 2
      let code = trial
    end
    destroy all
    let weight = weight / 2
  end
end
alterparam strobe_on = 0
echo "trim_code = $&code"
