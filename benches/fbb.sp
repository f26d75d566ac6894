isolated nmos under forward body bias

* outer size of the NWell ring of prim_isonmos as built
.param well_w=15.84u well_l=7.4u

xdut drain gate 0 body ring 0 prim_isonmos

* the cell netlist has no p-well to nBuLay or nBuLay to substrate junction, so the kit's isolbox adds them here
xwell body ring 0 isolbox w={well_w} l={well_l}

* source at 0 V, with drain and gate at vdd as in use
vdrain drain 0 {vdd}
vgate gate 0 {vdd}
vbody body 0 dc 0.45 ac 1
vring ring 0 {vdd}

.control
* body current
op
let ibody_ua = abs(i(vbody)) * 1e6
print ibody_ua

* well capacitance from body to ring at the same bias
ac lin 1 1g 1g
let cwell_ff = abs(imag(i(vring))) / (2 * pi * 1e9) * 1e15
print cwell_ff

* threshold shift
* the threshold is taken at 0.1 uA x W/L (30.769 uA) with the drain at 0.1 V
alter vdrain dc = 0.1
alter vbody dc = 0
dc vgate 0 1.2 1m
meas dc vth_zero when i(vdrain) = -30.769u
alter vbody dc = 0.3
dc vgate 0 1.2 1m
meas dc vth_fbb when i(vdrain) = -30.769u
* vth_zero stays in the plot of the first sweep, so it is read as dc1.vth_zero
let vth_shift_mv = (dc1.vth_zero - vth_fbb) * 1e3
print vth_shift_mv
.endc

.end
