.subckt regulator VDD VSS VBG IB PD_HV BGOOD VREG
* placeholder, replaced by the block's design
.ends regulator
