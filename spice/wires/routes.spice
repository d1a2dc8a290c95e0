* Routes between the lane's blocks, outside every drawn block

* 100 um of top metal from the ESD pair to the front end's ports, 0.2 fF/um
.subckt pad_route pad vss
croute pad vss 20f
.ends pad_route
