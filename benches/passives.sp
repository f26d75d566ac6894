values of the resistor and mim primitives

* each strip cell with 10 mV across and its substrate at 0 V, where the depletion and velocity saturation terms
* of r3_cmc move the resistance by less than 1e-6
xrhigh rhigh_p 0 0 prim_rhigh_10k
vrhigh rhigh_p 0 dc 0.01
xrppd rppd_p 0 0 prim_rppd_1k
vrppd rppd_p 0 dc 0.01

* plate capacitance, top driven with bottom and substrate at 0 V
xplates plates_top 0 0 prim_cmim_2p
vplates plates_top 0 dc 0 ac 1

* bottom plate to substrate, bottom driven with top and substrate at ac ground
xbottom 0 bottom_plate bottom_sub prim_cmim_2p
vbottom bottom_plate 0 dc 0 ac 1
vsub bottom_sub 0 dc 0

.control
op
let rhigh_10k_ohm = -0.01 / i(vrhigh)
let rppd_1k_ohm = -0.01 / i(vrppd)
print rhigh_10k_ohm
print rppd_1k_ohm

ac lin 1 1g 1g
let omega = 2 * pi * 1e9
let cmim_2p_pf = imag(-i(vplates)) / omega * 1e12
print cmim_2p_pf

* the bottom plate's current leaves the cell at sub and enters vsub at its positive node, so Im(i(vsub)) / omega
* is the capacitance itself, and the mutual admittance of the cell's sub port is its negative
let cmim_2p_bottom_ff = imag(i(vsub)) / omega * 1e15
print cmim_2p_bottom_ff
.endc

.end
