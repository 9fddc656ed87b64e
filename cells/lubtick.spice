.include bias.spice
.include regulator.spice
.include pd_ctrl.spice
.include ptat.spice
.include tpc.spice
.include replica_amp.spice
.include osc_core.spice
.include d2s.spice
.include out_drv.spice
.include wake_logic.spice

.subckt lubtick VDD VSS VBG PD CLK READY

* SUPPLY AND POWER-DOWN
xbias VDD VSS PD_HV IB_REG IB_TPC IB_REP IB_D2S IB_PD BGOOD bias
xreg VDD VSS VBG IB_REG PD_HV BGOOD VREG VREG regulator
xpd VDD VSS VREG PD CLK_EN IB_PD PD_HV PD_LV POR_N POR_HV PTAT_GOOD pd_ctrl
xptat VDD VSS VREG PD_HV IPTAT IGATE PTAT_GOOD RP ptat

* COMPENSATED OSCILLATOR
xtpc VDD VSS VREG IB_TPC IPTAT IGATE VCOMP PD_HV RP PTAT_GOOD TPC_INP TPC_INP tpc
xrep VDD VSS VREG IB_REP VCOMP VREP VCS replica_amp
xosc VREG VSS VCS VCTRL VREP OUTP OUTN POR_N osc_core

* CLOCK PATH
xd2s VREG VSS IB_D2S OUTP OUTN CLK_OSC d2s
xdrv VDD VSS VREG CLK_OSC CLK_EN RDY PD_HV POR_HV CLK_DLY CLK READY out_drv
xwake CLK_OSC CLK_DLY PD_LV POR_N CLK_EN RDY wake_logic

* WIRE ESTIMATES
* About 0.2 fF/um on Metal2 to Metal3, for routes across a macro of about 250 um by 200 um. VCS, VCTRL
* and VREP run along the drawn core's row, whose extraction holds more than their estimates did (300, 78
* and 23 fF in the CI run of 83536a3), so they have none here. OUTP, OUTN and POR_N keep theirs for the routes to d2s and pd_ctrl.
Cwire_ib_reg IB_REG VSS 30f
Cwire_ib_tpc IB_TPC VSS 40f
Cwire_ib_rep IB_REP VSS 40f
Cwire_ib_d2s IB_D2S VSS 40f
Cwire_ib_pd IB_PD VSS 30f
Cwire_vcomp VCOMP VSS 40f
Cwire_outp OUTP VSS 20f
Cwire_outn OUTN VSS 20f
Cwire_clk_osc CLK_OSC VSS 20f
Cwire_pd_hv PD_HV VSS 50f
Cwire_por_hv POR_HV VSS 30f
Cwire_pd_lv PD_LV VSS 20f
Cwire_por_n POR_N VSS 20f
Cwire_bgood BGOOD VSS 20f
Cwire_iptat IPTAT VSS 40f
Cwire_ptat_good PTAT_GOOD VSS 30f
* tpc's TAPF and INP pins stand one track apart and are joined by a stub of about 2 um.
Cwire_tpc_inp TPC_INP VSS 2f

.ends lubtick
