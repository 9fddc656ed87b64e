.subckt ptat VDD VSS VREG PD_HV IPTAT IGATE PTAT_GOOD RP

* DELTA-VGS PAIR
* Each group sits in its own n-well tied to its source, so the body effect does not enter Delta-VGS.
* Both groups run deep in weak inversion, so Delta-VGS hardly moves with the current and i_ptat follows
* 1/Rp between the rppd corners. With 2 against 16 units of 40/4 um, i_ptat moved 1.249 for 1.221 of sheet resistance.
XMa1 pg pg VREG VREG sg13_lv_pmos w=40u l=1.5u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u  ; unit of 60 um2 in 10 um fingers, 0.17 mV of pair mismatch with 3 against 30
XMa2 pg pg VREG VREG sg13_lv_pmos w=40u l=1.5u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u  ; unit
XMa3 pg pg VREG VREG sg13_lv_pmos w=40u l=1.5u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u  ; unit
XMb1 nd pg RP RP sg13_lv_pmos w=40u l=1.5u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u  ; unit
XMb2 nd pg RP RP sg13_lv_pmos w=40u l=1.5u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u  ; unit
XMb3 nd pg RP RP sg13_lv_pmos w=40u l=1.5u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u  ; unit
XMb4 nd pg RP RP sg13_lv_pmos w=40u l=1.5u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u  ; unit
XMb5 nd pg RP RP sg13_lv_pmos w=40u l=1.5u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u  ; unit
XMb6 nd pg RP RP sg13_lv_pmos w=40u l=1.5u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u  ; unit
XMb7 nd pg RP RP sg13_lv_pmos w=40u l=1.5u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u  ; unit
XMb8 nd pg RP RP sg13_lv_pmos w=40u l=1.5u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u  ; unit
XMb9 nd pg RP RP sg13_lv_pmos w=40u l=1.5u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u  ; unit
XMb10 nd pg RP RP sg13_lv_pmos w=40u l=1.5u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u  ; unit
XMb11 nd pg RP RP sg13_lv_pmos w=40u l=1.5u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u  ; unit
XMb12 nd pg RP RP sg13_lv_pmos w=40u l=1.5u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u  ; unit
XMb13 nd pg RP RP sg13_lv_pmos w=40u l=1.5u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u  ; unit
XMb14 nd pg RP RP sg13_lv_pmos w=40u l=1.5u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u  ; unit
XMb15 nd pg RP RP sg13_lv_pmos w=40u l=1.5u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u  ; unit
XMb16 nd pg RP RP sg13_lv_pmos w=40u l=1.5u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u  ; unit
XMb17 nd pg RP RP sg13_lv_pmos w=40u l=1.5u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u  ; unit
XMb18 nd pg RP RP sg13_lv_pmos w=40u l=1.5u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u  ; unit
XMb19 nd pg RP RP sg13_lv_pmos w=40u l=1.5u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u  ; unit
XMb20 nd pg RP RP sg13_lv_pmos w=40u l=1.5u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u  ; unit
XMb21 nd pg RP RP sg13_lv_pmos w=40u l=1.5u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u  ; unit
XMb22 nd pg RP RP sg13_lv_pmos w=40u l=1.5u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u  ; unit
XMb23 nd pg RP RP sg13_lv_pmos w=40u l=1.5u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u  ; unit
XMb24 nd pg RP RP sg13_lv_pmos w=40u l=1.5u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u  ; unit
XMb25 nd pg RP RP sg13_lv_pmos w=40u l=1.5u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u  ; unit
XMb26 nd pg RP RP sg13_lv_pmos w=40u l=1.5u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u  ; unit
XMb27 nd pg RP RP sg13_lv_pmos w=40u l=1.5u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u  ; unit
XMb28 nd pg RP RP sg13_lv_pmos w=40u l=1.5u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u  ; unit
XMb29 nd pg RP RP sg13_lv_pmos w=40u l=1.5u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u  ; unit
XMb30 nd pg RP RP sg13_lv_pmos w=40u l=1.5u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u  ; unit

* NMOS MIRROR
XMn1 pg nd VSS VSS sg13_lv_nmos w=8u l=60u ng=2 as=1.36p ad=2.72p ps=8.68u pd=17.36u  ; two 4/60 um units, gm/ID near 7 at 1.9 uA
XMn2 nd nd VSS VSS sg13_lv_nmos w=8u l=60u ng=2 as=1.36p ad=2.72p ps=8.68u pd=17.36u  ; as XMn1
XMn3 nc nd VSS VSS sg13_lv_nmos w=4u l=60u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; output copy, one unit: half the pair's current
* four copies sunk from tpc's sensor-source gate, which sits near 0.6 V like nd. Every device on nd
* is built of one 4/60 um unit, because at these lengths the kit's current still moves with L (a 2/30 um
* copy of a 4/60 um diode carried 0.79 to 0.94 of its current over corners and temperature). The diode's
* own mismatch moves every copy at once, so it has two units.
XMg1 IGATE nd VSS VSS sg13_lv_nmos w=4u l=60u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; gate copy, as XMn3
XMg2 IGATE nd VSS VSS sg13_lv_nmos w=4u l=60u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; gate copy, as XMn3
XMg3 IGATE nd VSS VSS sg13_lv_nmos w=4u l=60u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; gate copy, as XMn3
XMg4 IGATE nd VSS VSS sg13_lv_nmos w=4u l=60u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; gate copy, as XMn3
XMn4 weak nd VSS VSS sg13_lv_nmos w=0.5u l=7.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; flag copy, XMn3's W/L, small so that nd does not kick weak below VSS

* OUTPUT MIRROR ON VDD
XMc pd1 VREG nc VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; keeps XMn3 below VREG
* With no current in XMn3, leakage through XMc lets nc float up towards VDD, so it is held at VSS until the flag is up.
XMcl nc startb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; clamp
XMpc pd1 pd1 pc1 pc1 sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; cascode diode, own well to drop the body effect
XMp pc1 pc1 VDD VDD sg13_hv_pmos w=10u l=28u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; gm/ID near 4, 280 um2 for matching
XMo po pc1 VDD VDD sg13_hv_pmos w=10u l=28u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; as XMp
XMoc IPTAT pd1 po po sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; as XMpc

* START-UP AND GOOD FLAG
* XMn4 is compared with a VREG/rppd current, so the trip point moves with temperature alone, not with the rppd corner.
* The injector runs until the flag is up, because the loop grows slowly on its own at low current.
XMrd rx rx VREG VREG sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; reference diode near threshold
XRr1 rx rr1 VSS rppd w=0.5u l=200u b=0
XRr2 rr1 rr2 VSS rppd w=0.5u l=200u b=0
XRr3 rr2 rr3 VSS rppd w=0.5u l=200u b=0
XRr4 rr3 rr4 VSS rppd w=0.5u l=200u b=0
XRr5 rr4 rr5 VSS rppd w=0.5u l=200u b=0
XRr6 rr5 rr6 VSS rppd w=0.5u l=200u b=0
XRr7 rr6 rr7 VSS rppd w=0.5u l=200u b=0
XRr8 rr7 VSS VSS rppd w=0.5u l=200u b=0
XMref weak rx VREG VREG sg13_lv_pmos w=0.9u l=1u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u  ; 0.22 of the reference, so the flag trips well below the cold slow-corner i_ptat
XMinj ninj startb VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; injector
XMen pg pdb ninj VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; opens the injector in power-down
XMgp PTAT_GOOD weak VREG VREG sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; inverter, long to limit crowbar
XMgn PTAT_GOOD weak VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; inverter, long to limit crowbar
XMsp startb PTAT_GOOD VREG VREG sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; inverter
XMsn startb PTAT_GOOD VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; inverter

* POWER-DOWN
XMip pdb PD_HV VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; inverter
XMin pdb PD_HV VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; inverter
XMoff1 nd PD_HV VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; power-down switch
XMoff2 pg PD_HV VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; power-down switch, holds pg at VSS while VREG falls
XMoff3 pc1 pdb VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; power-down switch

.ends ptat
