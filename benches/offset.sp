STAB offset: trip point at trim code 0, one mismatch sample
.param thr_mv=50
.include ../spice/stab_analog.spice
.include iref.spice
.include analog.spice
.include trip.spice
.include ramp.spice


.meas tran threshold_mv param='trip_mv - thr_mv'
.tran 10n 96u
.end
