* pad_esd estimated loads
.subckt pad_esd_wires pad vss
* 60 um square bond pad on TopMetal2 plus its escape route to the ESD pair, about 0.02 fF/um2
cpad pad vss 80f
.ends pad_esd_wires
