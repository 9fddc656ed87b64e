.subckt out_drv VDD VSS VREG CLK_OSC CLK_EN RDY PD_HV POR_HV CLK_DLY CLK READY
* placeholder, replaced by the block's design
.ends out_drv
