STAB model blocks: one pseudo-resistor device, the pair, X and BASE, and the fast-settle switch
.include ../../spice/stab_bias.spice
.include ../../spice/stab_filter.spice

.param level=0.35 fs_on=0 fs_after=0 rx=1 rb=1 rg=1e18 t_open=2u
.param in_step=0 x_step=0 gate_step=0 gate_level=0 base_offset=0 t_step=1u

Vdda VDDA 0 {vdd}
Vpd PDS 0 0
Rpd PDS PD 10k
Xbias VDDA 0 PD VBP VBN PDA PDAB stab_bias

Vfs FSS 0 pwl(0 {fs_on*vddd} {t_open} {fs_on*vddd} {t_open+2n} {fs_after*vddd})
Rfs FSS FS 10k
Vin INS 0 pwl(0 {level} {t_step} {level} {t_step+2n} {level+in_step})
Rin INS IN 10k
Xdut VDDA 0 IN BASE FS PDA PDAB VBP VBN stab_filter

* X is forced through rx = 1 Ohm and set free with rx = 1e18; BASE and GATE likewise through rb and rg
Vbase BASE_SOURCE 0 dc {level+base_offset} ac 0
Rb BASE_SOURCE BASE {rb}
Vx X_SOURCE 0 pwl(0 {level} {t_step} {level} {t_step+2n} {level+x_step})
Rx X_SOURCE xdut.x {rx}
Ix 0 xdut.x dc 0 ac 0
Vgate GATE_SOURCE 0 pwl(0 {gate_level} {t_step} {gate_level} {t_step+2n} {gate_level+gate_step})
Rg GATE_SOURCE xdut.gate {rg}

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

* GATE's settled level with X free, for the runs below that hold GATE
* Each run's measures carry names of their own, so a failed one cannot hand on the value of an earlier run.
alterparam fs_on = 0
alterparam fs_after = 0
alterparam rb = 1
reset
op
let gate_rest = v(xdut.gate)
alterparam gate_level = $&gate_rest

* X's capacitance with GATE held: a current into X at 1 MHz, where its devices' conductance is small
alterparam rg = 1
reset
alter ix acmag = 1
ac lin 1 1meg 1meg
let admittance = 1 / v(xdut.x)
let c_x = imag(admittance) / (2 * pi * 1e6)
print c_x
alter ix acmag = 0

* X's share of a fast step of GATE
alterparam gate_step = 10m
reset
tran 0.5n 1.1u 0 5n
meas tran xg_early find v(xdut.x) at=0.99u
meas tran xg_late find v(xdut.x) at=1.005u
let x_gate_share = (xg_late - xg_early) / 10m
print x_gate_share
alterparam gate_step = 0
alterparam rg = 1e18

* a fast 50 mV step of IN through 10 kOhm, with X, GATE and BASE free: what each edge leaves on them
alterparam rb = 1e18
alterparam in_step = 50m
reset
tran 0.5n 1.1u 0 5n
meas tran xi_early find v(xdut.x) at=0.99u
meas tran xi_late find v(xdut.x) at=1.005u
meas tran gi_early find v(xdut.gate) at=0.99u
meas tran gi_late find v(xdut.gate) at=1.005u
meas tran bi_early find v(base) at=0.99u
meas tran bi_late find v(base) at=1.005u
let x_coupling = (xi_late - xi_early) / 50m
let gate_coupling = (gi_late - gi_early) / 50m
let base_coupling_filter = (bi_late - bi_early) / 50m
print x_coupling gate_coupling base_coupling_filter

* the same step with X and BASE held: the loop's recovery of GATE
alterparam rb = 1
alterparam rx = 1
reset
tran 0.5n 8u 0 10n
meas tran gate_start find v(xdut.gate) at=0.99u
meas tran gate_kick max v(xdut.gate) from=1u to=1.1u
let gate_target = gate_start + (gate_kick - gate_start) / exp(1)
meas tran gate_back when v(xdut.gate)=$&gate_target fall=1 td=1.002u
let tau_loop = gate_back - 1.002u
print tau_loop
alterparam in_step = 0

* a fast 10 mV step of X with GATE free: GATE's and H's shares of it, then H following the rest
alterparam x_step = 10m
reset
tran 0.5n 8u 0 10n
meas tran gx_early find v(xdut.gate) at=0.99u
meas tran gx_late find v(xdut.gate) at=1.005u
meas tran hx_early find v(xdut.h) at=0.99u
meas tran hx_late find v(xdut.h) at=1.005u
let gate_x_share = (gx_late - gx_early) / 10m
let h_x_share = (hx_late - hx_early) / 10m
let h_target = hx_late + (10m - (hx_late - hx_early)) * (1 - 1 / exp(1))
meas tran h_follows when v(xdut.h)=$&h_target rise=1 td=1.002u
let tau_follow = h_follows - 1.002u
print gate_x_share h_x_share tau_follow
alterparam x_step = 0

* one device's current against its gate: BASE 50 mV above X, GATE settled, then held 10 mV higher
alterparam base_offset = 50m
reset
op
let current_settled = -i(vbase)
print current_settled
set settled = "$&current_settled"
let gate_raised = v(xdut.gate) + 10m
alterparam gate_level = $&gate_raised
alterparam rg = 1
reset
op
let current_raised = -i(vbase)
let gate_gain = ln(current_raised / $settled) / 10m
print current_raised gate_gain
quit
.endc
.end
