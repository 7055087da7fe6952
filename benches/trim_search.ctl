* free-running trim search
* The deck includes this block ahead of its own, defines the parameters tcode and reference and the
* vector half, and holds injection off. Each trial wakes the macro and takes the mean of eight
* periods of OUT. The reference is held still during the search, because its edges only add time
* points while injection is off, and it runs again from the deck's own analyses.
.control
set num_threads=1
save v(out)
alterparam reference = 0
set search_code = 0
set search_bit = 16
set search_last_kept = 0
repeat 5
  let search_trial = $search_code + $search_bit
  alterparam tcode = $&search_trial
  reset
  tran 1n 1.6u
  meas tran search_first when v(out)=$&half rise=5
  meas tran search_last when v(out)=$&half rise=13
  let search_period = (search_last - search_first) / 8
  set search_last_trial = "$&search_trial"
  set search_last_period = "$&search_period"
  set search_last_kept = 0
  if search_period >= 62.5e-9
    set search_code = "$&search_trial"
    set search_last_kept = 1
  end
  let search_next = $search_bit / 2
  set search_bit = "$&search_next"
end

* nearer neighbour
* The last trial ran either the result or its upper neighbour, so only the other one is run again.
if $search_code < 31
  if $search_last_kept = 1
    let search_other = $search_code + 1
  else
    let search_other = $search_code
  end
  alterparam tcode = $&search_other
  reset
  tran 1n 1.6u
  meas tran search_first when v(out)=$&half rise=5
  meas tran search_last when v(out)=$&half rise=13
  let search_period = (search_last - search_first) / 8
  if $search_last_kept = 1
    let search_low_error = abs(1 / $search_last_period - 16e6)
    let search_high_error = abs(1 / search_period - 16e6)
  else
    let search_low_error = abs(1 / search_period - 16e6)
    let search_high_error = abs(1 / $search_last_period - 16e6)
  end
  if search_high_error < search_low_error
    let search_up = $search_code + 1
    set search_code = "$&search_up"
  end
end
let search_result = $search_code
set trimmed_code = "$&search_result"
alterparam tcode = $trimmed_code
alterparam reference = 1
echo "trimmed_code = $trimmed_code"
.endc
