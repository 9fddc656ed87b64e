.subckt tpc VDD VSS VREG IB VCOMP
* placeholder, replaced by the block's design
.ends tpc
