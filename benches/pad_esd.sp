Hipvue pad_esd: capacitance of one pad with its ESD pair and wires at 1.28 GHz, alone and with the route to the front end

.include spice/wires/pad_esd_wires.spice
.include spice/wires/routes.spice

vdd vdd 0 {vdd}

* sources at the host common mode
vsrc src 0 dc {vcm} ac 1
rsrc src pad 50
rsrcr src padr 50

* the pad and ESD pair, the row's share of the pad node
xpad pad vdd 0 pad_esd
xpadw pad 0 pad_esd_wires

* the same with the route to the front end
xpadr padr vdd 0 pad_esd
xpadrw padr 0 pad_esd_wires
xroute padr 0 pad_route

.control
op
let vcm_v = v(pad)
echo "vcm_v = $&vcm_v"

* admittance of each node from the current through its source resistor
ac lin 1 1.28e9 1.28e9
let admittance = (v(src) - v(pad)) / 50 / v(pad)
let cap_ff = 1e15 * imag(admittance) / (2 * pi * 1.28e9)
echo "pad_cap_ff = $&cap_ff"
let admittance_route = (v(src) - v(padr)) / 50 / v(padr)
let cap_route_ff = 1e15 * imag(admittance_route) / (2 * pi * 1.28e9)
echo "pad_route_cap_ff = $&cap_route_ff"
.endc

.end
