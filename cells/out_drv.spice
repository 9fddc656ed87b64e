.subckt out_drv VDD VSS VREG CLK_OSC CLK_EN RDY PD_HV POR_HV CLK_DLY CLK READY

* DELAY CHAIN
* Four identical long-channel stages, so the rising and falling delays match
* and the chain does not move the duty cycle.
XMd1n d1 CLK_OSC VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; long L sets about 0.5 ns a stage
XMd1p d1 CLK_OSC VREG VREG sg13_lv_pmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; 3x NMOS balances rise and fall
XMd2n d2 d1 VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as stage 1
XMd2p d2 d1 VREG VREG sg13_lv_pmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; as stage 1
XMd3n d3 d2 VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as stage 1
XMd3p d3 d2 VREG VREG sg13_lv_pmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; as stage 1
XMd4n CLK_DLY d3 VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as stage 1
XMd4p CLK_DLY d3 VREG VREG sg13_lv_pmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; as stage 1

* CLK GATE
XMcan1 clk_b CLK_DLY can VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; series pair at twice the inverter width
XMcan2 can CLK_EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; series pair at twice the inverter width
XMcap1 clk_b CLK_DLY VREG VREG sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives the CLK driver gate only
XMcap2 clk_b CLK_EN VREG VREG sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives the CLK driver gate only
XMcdn CLK clk_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u  ; about 1 ns edges into 200 fF
XMcdp CLK clk_b VREG VREG sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; 2.5x NMOS for equal edges

* READY GATE
XMran1 ready_b RDY ran VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as the CLK gate
XMran2 ran CLK_EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as the CLK gate
XMrap1 ready_b RDY VREG VREG sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as the CLK gate
XMrap2 ready_b CLK_EN VREG VREG sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as the CLK gate
* READY falls about 2 ns after CLK. RDY and CLK_EN leave the latches together,
* so without this delay READY would fall only one latch delay after CLK.
XMr1n r1 ready_b VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as delay stage 1
XMr1p r1 ready_b VREG VREG sg13_lv_pmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; as delay stage 1
XMr2n r2 r1 VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as delay stage 1
XMr2p r2 r1 VREG VREG sg13_lv_pmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; as delay stage 1
XMr3n r3 r2 VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as delay stage 1
XMr3p r3 r2 VREG VREG sg13_lv_pmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; as delay stage 1
XMr4n ready_d r3 VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as delay stage 1
XMr4p ready_d r3 VREG VREG sg13_lv_pmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; as delay stage 1
XMrdn READY ready_d VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u  ; as the CLK driver
XMrdp READY ready_d VREG VREG sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; as the CLK driver

* OUTPUT HOLD
* hold = PD_HV or not POR_HV, made on VDD because VREG may be absent.
XMhin pd_b PD_HV VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static logic, minimum size
XMhip pd_b PD_HV VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static logic, minimum size
XMhn1 hold POR_HV hn VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; series pair at twice the inverter width
XMhn2 hn pd_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; series pair at twice the inverter width
XMhp1 hold POR_HV VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static logic, minimum size
XMhp2 hold pd_b VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static logic, minimum size
XMclamp1 CLK hold VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; about 2 kOhm on, holds 200 fF low
XMclamp2 READY hold VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; about 2 kOhm on, holds 200 fF low

.ends out_drv
