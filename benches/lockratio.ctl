* one lock edge by bisection
* The deck defines the vectors half, inner and outer, the reference's first locked and first open
* trials as multiples of the free-running frequency. A trial holds lock when OUT drifts less than a
* quarter cycle against REF over 30 reference cycles.
.control
set num_threads=1
save v(out) v(ref) v(pd)

* free-running frequency
tran 1n 1.6u
meas tran free_first when v(out)=$&half rise=5
meas tran free_last when v(out)=$&half rise=13
write free.raw v(out) v(pd)
let free = 8 / (free_last - free_first)
let first_locked = free * inner
let first_open = free * outer
set locked = "$&first_locked"
set open = "$&first_open"

* bisection
alterparam injection=1
set trial = 1
repeat 3
  let middle = ($locked + $open) / 2
  set try = "$&middle"
  alterparam fref = $try
  reset
  tran 1n 3.4u
  meas tran ref_a when v(ref)=$&half rise=17
  meas tran ref_b when v(ref)=$&half rise=47
  meas tran out_a when v(out)=$&half rise=1 td=$&ref_a
  meas tran out_b when v(out)=$&half rise=31 td=$&ref_a
  write trial_{$trial}.raw v(out) v(ref) v(pd)
  let drift = abs((out_b - ref_b) - (out_a - ref_a)) * 30 / (ref_b - ref_a)
  if drift < 0.25
    set locked = $try
  else
    set open = $try
  end
  let next_trial = $trial + 1
  set trial = "$&next_trial"
end
.endc
