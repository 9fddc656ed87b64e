.subckt bias VDD VSS PD_HV IB_REG IB_TPC IB_REP IB_D2S IB_PD BGOOD

* BETA MULTIPLIER
* PMOS mirror, gm/ID about 10 at 2 uA
XM3 p1 pg VDD VDD sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; mirror, 2 uA at gm/ID 10
XM4 p2 pg VDD VDD sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; as XM3
XM5 ng pc p1 VDD sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; cascode, sets equal Vds in both branches
XM6 pg pc p2 VDD sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; as XM5
* NMOS pair, K = 4, M1 near gm/ID 15
XM7 ng nc n1 VSS sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; cascode, Vds of XM1 about 0.25 V
XM8 pg nc n2 VSS sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; as XM7
XM1 n1 ng VSS VSS sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; 2 uA at gm/ID 15
XM2 n2 ng ns VSS sg13_hv_nmos w=40u l=2u ng=8 as=13.6p ad=13.6p ps=80.68u pd=80.68u  ; K = 4 times XM1
* sets 2 uA from about 80 mV of Vgs difference
XR1 ns VSS VSS rppd w=1u l=26u b=3

* CASCODE GATES
* long diodes at 1 uA sit about 0.25 V beyond the mirror gates
XMPC1 pc ng VSS VSS sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; 1 uA copy for the PMOS cascode gate
XMPC2 pc pc VDD VDD sg13_hv_pmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; long diode, 0.25 V above the mirror Vsg
XMNC1 nc pg VDD VDD sg13_hv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; 1 uA copy for the NMOS cascode gate
XMNC2 nc nc VSS VSS sg13_hv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; long diode, 0.25 V above Vgs of XM1

* START-UP
* weak pull-up of about 0.15 uA, beaten by a 1 uA copy once biased
XMSW0 msw_0 PD_HV VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; switch, off in power-down
XMSW1 start VSS msw_0 VDD sg13_hv_pmos w=0.3u l=200u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; 0.15 uA over 3.0 to 3.6 V and all corners
* start and sense follow a fast VDD ramp through these, ahead of the weak pull-ups
XCSU VDD start VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; MOS capacitor, about 80 fF
XMSD start ng VSS VSS sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; 1 uA copy, outweighs the pull-up at 15% of the final current
XMS pg start ng VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; injects until XMSD takes over

* BIAS GOOD
* a 0.5 uA copy against the same weak pull-up trips near 30% of the final current
XMGW0 mgw_0 PD_HV VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; switch, off in power-down
XMGW1 sense VSS mgw_0 VDD sg13_hv_pmos w=0.3u l=200u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; 0.15 uA, as XMSW1
XCGU VDD sense VDD VDD sg13_hv_pmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; MOS capacitor, about 0.5 pF
XMGD sense ng VSS VSS sg13_hv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u  ; 0.5 uA copy, trips near 30% of the final current
XMGP BGOOD sense VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; inverter
XMGN BGOOD sense VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; inverter

* POWER-DOWN
XMIP pdb PD_HV VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; inverter
XMIN pdb PD_HV VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; inverter
XMOFF1 ng PD_HV VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; power-down switch
XMOFF2 nc PD_HV VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; power-down switch
XMOFF3 start PD_HV VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; power-down switch
XMOFF4 pg pdb VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; power-down switch
XMOFF5 pc pdb VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; power-down switch
XMOFF6 sense pdb VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; power-down switch

* OUTPUT SINKS
* copies of M1 and M7, 2 uA each
XMOC1 IB_REG nc o1 VSS sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; cascode, as XM7
XMO1 o1 ng VSS VSS sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; 2 uA sink, as XM1
XMOC2 IB_TPC nc o2 VSS sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; cascode, as XM7
XMO2 o2 ng VSS VSS sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; 2 uA sink, as XM1
XMOC3 IB_REP nc o3 VSS sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; cascode, as XM7
XMO3 o3 ng VSS VSS sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; 2 uA sink, as XM1
* IB_D2S sits one lv PMOS diode below VREG, 0.56 V at ff, 125 C, 3.6 V, which leaves a cascode no
* headroom, so d2s takes its current from XMO4 alone. d2s needs no exact copy.
XMO4 IB_D2S ng VSS VSS sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; 2 uA sink, as XM1
XMOC5 IB_PD nc o5 VSS sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; cascode, as XM7
XMO5 o5 ng VSS VSS sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; 2 uA sink, as XM1

.ends bias
