matching of the common-centroid pair and the pmos mirror

* a and b at m1's current density (200 um at about 1.0 mA, so 80 uA in each 16 um device), with both drains
* held at 0.3 V as the replica's drain is held at m1's
xpair da db ga gb 0 0 prim_pair_cc
ia sup da 80u
ib sup db 80u
vdrain dref 0 0.3

* each gate loop is bent smoothly into the rails, because an unbounded ideal loop settled at a gate of -3000 V
bga ga 0 v = {vdd} * (0.5 + 0.5 * tanh(1000 * (v(da) - v(dref))))
bgb gb 0 v = {vdd} * (0.5 + 0.5 * tanh(1000 * (v(db) - v(dref))))

* 10 uA out of the reference, with the output drain held at the reference's gate
xmirror g d sup sup prim_mirror_p
iref g 0 10u
ehold hold 0 g 0 1
vout d hold 0

* the mirror runs from the block's supply, which it will feed ibias from
vsup sup 0 {vdd}

.control
op

* every gate within the block's gate budget, 50 mV inside the rails
let top = v(sup) - 0.05
foreach node ga gb g
  let volts = v($node)
  if volts < 0.05 or volts > top
    echo "error: $node at $&volts V is outside the gate budget of 0.05 V to vdd - 0.05 V"
    quit 1
  end
end

* drains on the rails
foreach node da db d
  let volts = v($node)
  if volts < 0 or volts > v(sup)
    echo "error: $node at $&volts V is outside the rails"
    quit 1
  end
end

let dvgs_mv = (v(ga) - v(gb)) * 1e3
print dvgs_mv

* the output has 16 fingers against the reference's 4
let ratio_err_pct = (i(vout) / (4 * 10e-6) - 1) * 100
print ratio_err_pct
.endc

.end
