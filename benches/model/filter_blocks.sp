STAB model blocks: one pseudo-resistor device, the pair, X and BASE, and the fast-settle switch
.include ../../spice/stab_bias.spice
.include ../../spice/stab_filter.spice

.param level=0.35 fs_on=0 fs_after=0 rx=1 rb=1 t_open=2u

Vdda VDDA 0 {vdd}
Vpd PDS 0 0
Rpd PDS PD 10k
Xbias VDDA 0 PD VBP VBN PDA PDAB stab_bias

Vfs FSS 0 pwl(0 {fs_on*vddd} {t_open} {fs_on*vddd} {t_open+2n} {fs_after*vddd})
Rfs FSS FS 10k
Vin INS 0 {level}
Rin INS IN 10k
Xdut VDDA 0 IN BASE FS PDA PDAB VBP VBN stab_filter

* X is forced through rx = 1 Ohm and set free with rx = 1e18; BASE likewise through rb
Vbase BASE_SOURCE 0 dc {level} ac 0
Rb BASE_SOURCE BASE {rb}
Vx X_SOURCE 0 {level}
Rx X_SOURCE xdut.x {rx}
Ix 0 xdut.x dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* one device: X and IN at the level, BASE swept, so only XMB carries current
foreach lv 0.2 0.35 0.5
  alterparam level = $lv
  reset
  let low = $lv - 0.2
  let high = $lv + 0.2005
  dc vbase $&low $&high 0.005
  let device_i = -i(vbase)
  let device_v = v(base) - $lv
  wrdata device_$lv device_v device_i
end

* the pair: X free
alterparam level = 0.35
alterparam rx = 1e18
reset
dc vbase 0.15 0.5505 0.005
let pair_i = -i(vbase)
let pair_v = v(base) - v(in)
wrdata pair.dat pair_v pair_i

* X's capacitance: a current into X at 1 MHz, where its devices' conductance is small
alter ix acmag = 1
ac lin 1 1meg 1meg
let admittance = 1 / v(xdut.x)
let c_x = imag(admittance) / (2 * pi * 1e6)
print c_x
alter ix acmag = 0

* BASE's capacitance in the filter, at 100 kHz
alter vbase acmag = 1
ac lin 1 100k 100k
let admittance = -i(vbase) / v(base)
let c_base_filter = imag(admittance) / (2 * pi * 1e5)
print c_base_filter
alter vbase acmag = 0

* the switch closed, BASE 10 mV above IN
alterparam fs_on = 1
alterparam fs_after = 1
reset
alter vbase dc = 0.36
op
let r_fs = (v(base) - v(in)) / (-i(vbase))
print r_fs

* the switch opening, with BASE and X free
alterparam fs_after = 0
alterparam rb = 1e18
reset
alter vbase dc = 0.35
tran 2n 4u
let base_in = v(base) - v(in)
let x_in = v(xdut.x) - v(in)
meas tran base_before find base_in at=1.9u
meas tran base_after find base_in at=2.1u
meas tran x_before find x_in at=1.9u
meas tran x_after find x_in at=2.1u
let pedestal_base = base_after - base_before
let pedestal_x = x_after - x_before
print pedestal_base pedestal_x
quit
.endc
.end
