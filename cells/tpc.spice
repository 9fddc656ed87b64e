.param tpc_k=1.096
.param tpc_a=0.7

.subckt tpc VDD VSS VREG IB VCOMP

* OPA2 BIAS
XMb IB IB VDD VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 2 uA in, IB 0.8 to 1 V below VDD
XMtail ntail IB VDD VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 2 uA tail, 1:1 to keep gm and crossover low

* OPA2 INPUT PAIR AND MIRROR
* The divider tap drives the mirror side, so a rising tap raises the output gate and pulls VCOMP down.
XMip nd inp ntail VDD sg13_hv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; 40 um2 for about 1 mV offset
XMin ngate vtp ntail VDD sg13_hv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; matched to XMip
XMmd nd nd VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 1 uA, long for gain and matching
XMmo ngate nd VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; matched to XMmd

XRin tap inp VSS rppd w=0.5u l=20u b=0  ; 10 kOhm input filter, also the break point of the loop testbench

* OUTPUT DEVICE AND MILLER COMPENSATION
* The series resistor is near 1/gm of the output device, so the zero of the Miller capacitor leaves the right half-plane.
XMout VCOMP ngate VSS VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; sinks the 5.6 uA divider current, 60 uS
XCc ngate ncz cap_cmim w=36u l=36u  ; 2 pF, 0.6 MHz crossover
XRz ncz VCOMP VSS rppd w=0.5u l=35u b=0

* FEEDBACK DIVIDER, VCOMP = VREG - k |Vsg|
* The upper leg is eight unit segments and the lower leg eight segments scaled by k - 1. A production trim changes the segment count of the lower leg.
XRd1 VREG r1 VSS rppd w=0.5u l=30u b=0
XRd2 r1 r2 VSS rppd w=0.5u l=30u b=0
XRd3 r2 r3 VSS rppd w=0.5u l=30u b=0
XRd4 r3 r4 VSS rppd w=0.5u l=30u b=0
XRd5 r4 r5 VSS rppd w=0.5u l=30u b=0
XRd6 r5 r6 VSS rppd w=0.5u l=30u b=0
XRd7 r6 r7 VSS rppd w=0.5u l=30u b=0
XRd8 r7 tap VSS rppd w=0.5u l=30u b=0
XRd9 tap r9 VSS rppd w=0.5u l={30u*(tpc_k-1)} b=0
XRd10 r9 r10 VSS rppd w=0.5u l={30u*(tpc_k-1)} b=0
XRd11 r10 r11 VSS rppd w=0.5u l={30u*(tpc_k-1)} b=0
XRd12 r11 r12 VSS rppd w=0.5u l={30u*(tpc_k-1)} b=0
XRd13 r12 r13 VSS rppd w=0.5u l={30u*(tpc_k-1)} b=0
XRd14 r13 r14 VSS rppd w=0.5u l={30u*(tpc_k-1)} b=0
XRd15 r14 r15 VSS rppd w=0.5u l={30u*(tpc_k-1)} b=0
XRd16 r15 VCOMP VSS rppd w=0.5u l={30u*(tpc_k-1)} b=0

* SENSOR CURRENT
* The divider sets Vsg = a VREG on one sensor unit, so no absolute resistance enters the current.
XRa1 VREG a1 VSS rppd w=0.5u l={144u*tpc_a} b=0
XRa2 a1 a2 VSS rppd w=0.5u l={144u*tpc_a} b=0
XRa3 a2 a3 VSS rppd w=0.5u l={144u*tpc_a} b=0
XRa4 a3 sgate VSS rppd w=0.5u l={144u*tpc_a} b=0
XRa5 sgate a5 VSS rppd w=0.5u l={144u*(1-tpc_a)} b=0
XRa6 a5 a6 VSS rppd w=0.5u l={144u*(1-tpc_a)} b=0
XRa7 a6 a7 VSS rppd w=0.5u l={144u*(1-tpc_a)} b=0
XRa8 a7 VSS VSS rppd w=0.5u l={144u*(1-tpc_a)} b=0
XMcs ns sgate VREG VREG sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; one sensor unit, 5.5 uA at Vsg 0.84 V
XMmsd ns ns VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 1:1 mirror, Vgs 0.5 V leaves vtp its headroom
XMmso vtp ns VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; matched to XMmsd

* THRESHOLD SENSOR
* Two units on the current of one unit divide its overdrive by sqrt(2), so |Vsg| = 0.29 |Vtp| + 0.71 a VREG.
XMsen vtp vtp VREG VREG sg13_lv_pmos w=2u l=2u ng=2 as=0.34p ad=0.68p ps=2.68u pd=5.36u  ; two units of XMcs

.ends tpc
