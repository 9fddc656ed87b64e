.subckt osc_core VREG VSS VCS VCTRL VREP OUTP OUTN POR_N

* STAGE 1, input crossed from stage 3 to close the ring
XMl1pd o1p o1p VREG VREG sg13_lv_pmos w=2.6u l=4u as=0.884p ad=0.884p ps=5.88u pd=5.88u  ; diode load, 5 uA at Vsg 0.77 V (ov 0.42 V)
XMl1pc o1p VCTRL VREG VREG sg13_lv_pmos w=2.6u l=4u as=0.884p ad=0.884p ps=5.88u pd=5.88u  ; VCTRL load, same size for a symmetric load
XMl1nd o1n o1n VREG VREG sg13_lv_pmos w=2.6u l=4u as=0.884p ad=0.884p ps=5.88u pd=5.88u  ; diode load, as stage 1
XMl1nc o1n VCTRL VREG VREG sg13_lv_pmos w=2.6u l=4u as=0.884p ad=0.884p ps=5.88u pd=5.88u  ; VCTRL load, as stage 1
XMi1p o1n o3n t1 VSS sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; input, 2.5 uA/um, in triode at the low output level
XMi1n o1p o3p t1 VSS sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; input, as stage 1
XMt1 t1 VCS VSS VSS sg13_hv_nmos w=32u l=8u as=10.88p ad=10.88p ps=64.68u pd=64.68u  ; tail, 10 uA at gm/ID 13, Vdsat 0.15 V under 0.43 V
XMc1p VSS o1p VSS VSS sg13_lv_nmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; gate load, inverted over the swing so it tracks Cox
XMc1n VSS o1n VSS VSS sg13_lv_nmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; gate load, as stage 1
Xc1p o1p VSS cap_cmim w=3.4u l=3.4u  ; 18 fF, trimmed so that the drawn wiring takes the rest of the node
Xc1n o1n VSS cap_cmim w=3.4u l=3.4u

* START SWITCH
* The ring has one balanced DC point and ngspice's devices are silent, so a ring released from it can rest
* there. o1p is held at VREG until POR_N rises, and the matched switch on o1n is never on.
XMst o1p POR_N VREG VREG sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; outweighs the 10 uA tail by far
XMstd o1n VREG VREG VREG sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; same junction on o1n, always off

* STAGE 2
XMl2pd o2p o2p VREG VREG sg13_lv_pmos w=2.6u l=4u as=0.884p ad=0.884p ps=5.88u pd=5.88u  ; diode load, as stage 1
XMl2pc o2p VCTRL VREG VREG sg13_lv_pmos w=2.6u l=4u as=0.884p ad=0.884p ps=5.88u pd=5.88u  ; VCTRL load, as stage 1
XMl2nd o2n o2n VREG VREG sg13_lv_pmos w=2.6u l=4u as=0.884p ad=0.884p ps=5.88u pd=5.88u  ; diode load, as stage 1
XMl2nc o2n VCTRL VREG VREG sg13_lv_pmos w=2.6u l=4u as=0.884p ad=0.884p ps=5.88u pd=5.88u  ; VCTRL load, as stage 1
XMi2p o2n o1p t2 VSS sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; input, as stage 1
XMi2n o2p o1n t2 VSS sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; input, as stage 1
XMt2 t2 VCS VSS VSS sg13_hv_nmos w=32u l=8u as=10.88p ad=10.88p ps=64.68u pd=64.68u  ; tail, as stage 1
XMc2p VSS o2p VSS VSS sg13_lv_nmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; gate load, as stage 1
XMc2n VSS o2n VSS VSS sg13_lv_nmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; gate load, as stage 1
Xc2p o2p VSS cap_cmim w=3.4u l=3.4u
Xc2n o2n VSS cap_cmim w=3.4u l=3.4u

* STAGE 3
XMl3pd o3p o3p VREG VREG sg13_lv_pmos w=2.6u l=4u as=0.884p ad=0.884p ps=5.88u pd=5.88u  ; diode load, as stage 1
XMl3pc o3p VCTRL VREG VREG sg13_lv_pmos w=2.6u l=4u as=0.884p ad=0.884p ps=5.88u pd=5.88u  ; VCTRL load, as stage 1
XMl3nd o3n o3n VREG VREG sg13_lv_pmos w=2.6u l=4u as=0.884p ad=0.884p ps=5.88u pd=5.88u  ; diode load, as stage 1
XMl3nc o3n VCTRL VREG VREG sg13_lv_pmos w=2.6u l=4u as=0.884p ad=0.884p ps=5.88u pd=5.88u  ; VCTRL load, as stage 1
XMi3p o3n o2p t3 VSS sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; input, as stage 1
XMi3n o3p o2n t3 VSS sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; input, as stage 1
XMt3 t3 VCS VSS VSS sg13_hv_nmos w=32u l=8u as=10.88p ad=10.88p ps=64.68u pd=64.68u  ; tail, as stage 1
XMc3p VSS o3p VSS VSS sg13_lv_nmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; gate load, as stage 1
XMc3n VSS o3n VSS VSS sg13_lv_nmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; gate load, as stage 1
Xc3p o3p VSS cap_cmim w=3.4u l=3.4u
Xc3n o3n VSS cap_cmim w=3.4u l=3.4u

* BUFFER
XMlbpd OUTP OUTP VREG VREG sg13_lv_pmos w=2.6u l=4u as=0.884p ad=0.884p ps=5.88u pd=5.88u  ; diode load, as stage 1
XMlbpc OUTP VCTRL VREG VREG sg13_lv_pmos w=2.6u l=4u as=0.884p ad=0.884p ps=5.88u pd=5.88u  ; VCTRL load, as stage 1
XMlbnd OUTN OUTN VREG VREG sg13_lv_pmos w=2.6u l=4u as=0.884p ad=0.884p ps=5.88u pd=5.88u  ; diode load, as stage 1
XMlbnc OUTN VCTRL VREG VREG sg13_lv_pmos w=2.6u l=4u as=0.884p ad=0.884p ps=5.88u pd=5.88u  ; VCTRL load, as stage 1
XMibp OUTN o3p tb VSS sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; input, as stage 1
XMibn OUTP o3n tb VSS sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; input, as stage 1
XMtb tb VCS VSS VSS sg13_hv_nmos w=32u l=8u as=10.88p ad=10.88p ps=64.68u pd=64.68u  ; tail, as stage 1

* DUMMIES ON STAGES 1 AND 2
* Each copies the buffer, with one comparator input of d2s as its gate load.
XMld1pd d1p d1p VREG VREG sg13_lv_pmos w=2.6u l=4u as=0.884p ad=0.884p ps=5.88u pd=5.88u  ; diode load, as stage 1
XMld1pc d1p VCTRL VREG VREG sg13_lv_pmos w=2.6u l=4u as=0.884p ad=0.884p ps=5.88u pd=5.88u  ; VCTRL load, as stage 1
XMld1nd d1n d1n VREG VREG sg13_lv_pmos w=2.6u l=4u as=0.884p ad=0.884p ps=5.88u pd=5.88u  ; diode load, as stage 1
XMld1nc d1n VCTRL VREG VREG sg13_lv_pmos w=2.6u l=4u as=0.884p ad=0.884p ps=5.88u pd=5.88u  ; VCTRL load, as stage 1
XMid1p d1n o1p td1 VSS sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; input, as stage 1
XMid1n d1p o1n td1 VSS sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; input, as stage 1
XMtd1 td1 VCS VSS VSS sg13_hv_nmos w=32u l=8u as=10.88p ad=10.88p ps=64.68u pd=64.68u  ; tail, as stage 1
XMcd1p VSS d1p VSS VSS sg13_lv_nmos w=1.5u l=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; 20 fF, as one comparator input
XMcd1n VSS d1n VSS VSS sg13_lv_nmos w=1.5u l=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; about 20 fF

XMld2pd d2p d2p VREG VREG sg13_lv_pmos w=2.6u l=4u as=0.884p ad=0.884p ps=5.88u pd=5.88u  ; diode load, as stage 1
XMld2pc d2p VCTRL VREG VREG sg13_lv_pmos w=2.6u l=4u as=0.884p ad=0.884p ps=5.88u pd=5.88u  ; VCTRL load, as stage 1
XMld2nd d2n d2n VREG VREG sg13_lv_pmos w=2.6u l=4u as=0.884p ad=0.884p ps=5.88u pd=5.88u  ; diode load, as stage 1
XMld2nc d2n VCTRL VREG VREG sg13_lv_pmos w=2.6u l=4u as=0.884p ad=0.884p ps=5.88u pd=5.88u  ; VCTRL load, as stage 1
XMid2p d2n o2p td2 VSS sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; input, as stage 1
XMid2n d2p o2n td2 VSS sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; input, as stage 1
XMtd2 td2 VCS VSS VSS sg13_hv_nmos w=32u l=8u as=10.88p ad=10.88p ps=64.68u pd=64.68u  ; tail, as stage 1
XMcd2p VSS d2p VSS VSS sg13_lv_nmos w=1.5u l=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; about 20 fF
XMcd2n VSS d2n VSS VSS sg13_lv_nmos w=1.5u l=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; about 20 fF

* REPLICA HALF-CELLS
* One beside stage 1 and one beside stage 3, both on VREP, so the pair averages a gradient along the ring.
XMrapd VREP VREP VREG VREG sg13_lv_pmos w=2.6u l=4u as=0.884p ad=0.884p ps=5.88u pd=5.88u  ; load, as the ring
XMrapc VREP VCTRL VREG VREG sg13_lv_pmos w=2.6u l=4u as=0.884p ad=0.884p ps=5.88u pd=5.88u  ; load, as the ring
XMria VREP VREG tra VSS sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; input held on by VREG
XMtra tra VCS VSS VSS sg13_hv_nmos w=32u l=8u as=10.88p ad=10.88p ps=64.68u pd=64.68u  ; tail, as stage 1

XMrbpd VREP VREP VREG VREG sg13_lv_pmos w=2.6u l=4u as=0.884p ad=0.884p ps=5.88u pd=5.88u  ; load, as the ring
XMrbpc VREP VCTRL VREG VREG sg13_lv_pmos w=2.6u l=4u as=0.884p ad=0.884p ps=5.88u pd=5.88u  ; load, as the ring
XMrib VREP VREG trb VSS sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; input held on by VREG
XMtrb trb VCS VSS VSS sg13_hv_nmos w=32u l=8u as=10.88p ad=10.88p ps=64.68u pd=64.68u  ; tail, as stage 1

* VCTRL COPIES
* Each has both loads diode-connected and a ring tail's current, so VCTRL sits at the replica low level
* and can never leave 0 to VREG. They fill the other half of each replica cell, so every replica half-cell
* has a ring half-cell's neighbours, and the two average a gradient as the replica half-cells do.
XMcapd VCTRL VCTRL VREG VREG sg13_lv_pmos w=2.6u l=4u as=0.884p ad=0.884p ps=5.88u pd=5.88u  ; load, as the ring
XMcapc VCTRL VCTRL VREG VREG sg13_lv_pmos w=2.6u l=4u as=0.884p ad=0.884p ps=5.88u pd=5.88u  ; load, as the ring
XMcai VCTRL VREG tca VSS sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; input held on by VREG
XMtca tca VCS VSS VSS sg13_hv_nmos w=32u l=8u as=10.88p ad=10.88p ps=64.68u pd=64.68u  ; tail, as stage 1

XMcbpd VCTRL VCTRL VREG VREG sg13_lv_pmos w=2.6u l=4u as=0.884p ad=0.884p ps=5.88u pd=5.88u  ; load, as the ring
XMcbpc VCTRL VCTRL VREG VREG sg13_lv_pmos w=2.6u l=4u as=0.884p ad=0.884p ps=5.88u pd=5.88u  ; load, as the ring
XMcbi VCTRL VREG tcb VSS sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; input held on by VREG
XMtcb tcb VCS VSS VSS sg13_hv_nmos w=32u l=8u as=10.88p ad=10.88p ps=64.68u pd=64.68u  ; tail, as stage 1

.ends osc_core
