.subckt replica_amp VDD VSS VREG IB VCOMP VREP VCS VCTRL
* placeholder, replaced by the block's design
.ends replica_amp
