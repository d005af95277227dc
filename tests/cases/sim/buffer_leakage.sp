* kb_cdly_1 at both input levels, operating points
.param level=0
vsupply vdd 0 {vdd}
vin a 0 {level*vdd}
xdut x a vdd 0 kb_cdly_1
.control
op
let supply_low = i(vsupply)
print supply_low
alterparam level=1
reset
op
let supply_high = i(vsupply)
let input_high = i(vin)
print supply_high input_high
.endc
.end
