.subckt replica_amp VDD VSS VREG IB VCOMP VREP VCS VCTRL

* OPA1 BIAS
XMb IB IB VDD VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 2 uA in, IB 0.8 to 1 V below VDD
XMtail ntail IB VDD VDD sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 4 uA tail, so VCS slews its tail gates in about 2 us

* OPA1 INPUT PAIR AND MIRROR
* VREP drives the mirror side, so a rising VREP raises VCS and pulls VREP back down.
* The pair's own n-well is tied to the tail, as in OPA2, so VDD does not reach VCOMP through the gate.
XMip nd VREP ntail ntail sg13_hv_pmos w=30u l=10u as=10.2p ad=10.2p ps=60.68u pd=60.68u  ; 300 um2, 0.26 mV of threshold sigma
XMin VCS VCOMP ntail ntail sg13_hv_pmos w=30u l=10u as=10.2p ad=10.2p ps=60.68u pd=60.68u  ; matched to XMip
XMmd nd nd VSS VSS sg13_hv_nmos w=13.6u l=30u as=4.62p ad=4.62p ps=27.88u pd=27.88u  ; 2 uA at gm/ID 6 and Vgs under 0.9 V, which leaves the pair its drain headroom
XMmo VCS nd VSS VSS sg13_hv_nmos w=13.6u l=30u as=4.62p ad=4.62p ps=27.88u pd=27.88u  ; matched to XMmd

* VCTRL COPY
* This half-cell has both loads diode-connected and the ring's tail current, so VCTRL sits at the
* replica low level and can never leave 0 to VREG. The ring loads hang on VCTRL, not on VCOMP.
XMgpd VCTRL VCTRL VREG VREG sg13_lv_pmos w=2.6u l=4u as=0.884p ad=0.884p ps=5.88u pd=5.88u  ; as a ring load
XMgpc VCTRL VCTRL VREG VREG sg13_lv_pmos w=2.6u l=4u as=0.884p ad=0.884p ps=5.88u pd=5.88u  ; as a ring load
XMgi VCTRL VREG tg VSS sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; as a ring input, held on
XMgt tg VCS VSS VSS sg13_hv_nmos w=32u l=8u as=10.88p ad=10.88p ps=64.68u pd=64.68u  ; as a ring tail, 10 uA

.ends replica_amp
