.subckt osc_core VREG VSS VCS VCTRL VREP OUTP OUTN
* placeholder, replaced by the block's design
.ends osc_core
