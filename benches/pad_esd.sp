Hipvue pad_esd: capacitance of one pad with its ESD pair and wires at 1.28 GHz

.include spice/wires/pad_esd_wires.spice

vdd vdd 0 {vdd}

* source at the host common mode
vsrc src 0 dc {vcm} ac 1
rsrc src pad 50

xpad pad vdd 0 pad_esd
xpadw pad 0 pad_esd_wires

.control
op
let vcm_v = v(pad)
echo "vcm_v = $&vcm_v"

* admittance of the pad node from the current through the source resistor
ac lin 1 1.28e9 1.28e9
let admittance = (v(src) - v(pad)) / 50 / v(pad)
let cap_ff = 1e15 * imag(admittance) / (2 * pi * 1.28e9)
echo "pad_cap_ff = $&cap_ff"
.endc

.end
