.subckt pd_ctrl VDD VSS VREG PD CLK_EN IB PD_HV PD_LV POR_N POR_HV PTAT_GOOD

* PD INPUT
* long channels slow the pin's edges and keep the input stage quiet
XMI1 pdb PD VDD VDD sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; PD input, long to soften pin edges
XMI2 pdb PD VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; PD input, long to soften pin edges
XMI3 pdi pdb VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; inverter
XMI4 pdi pdb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; inverter
XMI5 PD_LV pdb VREG VREG sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; PD_LV driver on VREG
XMI6 PD_LV pdb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; PD_LV driver on VREG

* VREG DETECTOR
* trips near one NMOS threshold and draws nothing while VREG is low
XMDW det VSS VDD VDD sg13_hv_pmos w=0.3u l=200u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; 0.15 uA over 3.0 to 3.6 V and all corners
* det follows VDD up, so the PD_HV latch powers up released
XCDET VDD det VDD VDD sg13_hv_pmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; MOS capacitor, about 0.2 pF
XMDN det VREG VSS VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; VREG detector, 0.15 uA near one threshold
* long channels limit the crowbar current while det moves slowly
XMG1 rise det VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; long, crowbar below 1 uA
XMG2 rise det VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; long, crowbar below 1 uA
* two fast stages square up the slow edge before it reaches the PD_HV latch
XMG3 bad rise VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; inverter
XMG4 bad rise VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; inverter
XMG5 good bad VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; inverter
XMG6 good bad VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; inverter

* CLK_EN LEVEL SHIFTER
* XMLR holds the output low while VREG is off, when both inputs read zero
XMLI1 clkenb CLK_EN VREG VREG sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; CLK_EN inverter on VREG
XMLI2 clkenb CLK_EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; CLK_EN inverter on VREG
XMLP1 enhvb enhv VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; weak latch load
XMLP2 enhv enhvb VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; weak latch load
XMLN1 enhvb CLK_EN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; four times the load strength at 1.2 V of gate drive
XMLN2 enhv clkenb VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as XMLN1
XMLR enhv bad VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; holds enhv low while VREG is off

* PD_HV LATCH
* set by PD while CLK_EN is low, held by itself while VREG is good
XMA1 hold pdi VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; AOI22
XMA2 hold enhvb VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; AOI22
XMA3 pdhvb PD_HV hold VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; AOI22
XMA4 pdhvb good hold VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; AOI22
XMA5 pdhvb pdi sa VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; AOI22
XMA6 sa enhvb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; AOI22
XMA7 pdhvb PD_HV sb VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; AOI22
XMA8 sb good VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; AOI22
XMA9 PD_HV pdhvb VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; inverter
XMA10 PD_HV pdhvb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; inverter

* POR DELAY
* 0.25 uA into 0.8 pF reaches the inverter threshold about 4 us after both VREG and ptat are good
XMP0 IB IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 2 uA diode, IB 0.8 to 1 V below VDD
XMP1 ramp IB VDD VDD sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; 0.25 uA, 1/8 of XMP0
XCP ramp VSS cap_cmim w=23u l=23u
XMR1 ramp PD_HV VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; ramp reset
XMR2 ramp bad VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; ramp reset
* PTAT_GOOD is a VREG-level flag, so its inverse is made on VREG. While VREG is off, bad holds the ramp.
XMQ1 ptbad PTAT_GOOD VREG VREG sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; inverter
XMQ2 ptbad PTAT_GOOD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; inverter
XMR3 ramp ptbad VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; ramp reset until ptat is good
XMT1 porb ramp VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; long, crowbar below 1 uA on the slow ramp
XMT2 porb ramp VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; long, crowbar below 1 uA on the slow ramp
XMT3 POR_HV porb VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; inverter
XMT4 POR_HV porb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; inverter
XMT5 POR_N porb VREG VREG sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; POR_N driver on VREG
XMT6 POR_N porb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; POR_N driver on VREG

.ends pd_ctrl
