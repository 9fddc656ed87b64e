.subckt bias VDD VSS PD_HV IB_REG IB_TPC IB_REP IB_D2S IB_PD BGOOD
* placeholder, replaced by the block's design
.ends bias
