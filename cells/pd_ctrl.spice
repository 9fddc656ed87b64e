.subckt pd_ctrl VDD VSS VREG PD CLK_EN IB PD_HV PD_LV POR_N POR_HV
* placeholder, replaced by the block's design
.ends pd_ctrl
