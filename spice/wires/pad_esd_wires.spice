* pad_esd estimated loads
.subckt pad_esd_wires pad vss
* Bond pad (60 um square, TopMetal2 over TopMetal1), its escape route and the metal of the ESD
* pair. The kit's bondpad model is empty, so this estimate is sized to bring pad and ESD to 200 fF
* where the diodes are smallest (129 fF with 80 fF here, ff_cold at 0.6 V, pad_esd bench).
cpad pad vss 152f
.ends pad_esd_wires
