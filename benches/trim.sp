STAB trim: trip points at the 15 trim codes
.param thr_mv=50
.include ../spice/stab_analog.spice
.include iref.spice
.include analog.spice
.include trip.spice
.include ramp.spice


.control
let k = -7
while k le 7
  let magnitude = abs(k)
  let bit2 = floor(magnitude/4)
  let bit1 = floor((magnitude - 4*bit2)/2)
  let bit0 = magnitude - 4*bit2 - 2*bit1
  let negative = k lt 0
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam neg = $&negative
  reset
  tran 10n 96u
  let k = k + 1
end
quit
.endc
.end
