.subckt replica_amp VDD VSS VREG IB VCOMP VREP VCS

* OPA1 BIAS
XMb IB IB VDD VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 2 uA in, IB 0.8 to 1 V below VDD
XMtail ntail IB VDD VDD sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 4 uA tail, so VCS slews its tail gates in about 2 us

* OPA1 INPUT PAIR AND MIRROR
* VREP drives the mirror side, so a rising VREP raises VCS and pulls VREP back down.
* The pair's own n-well is tied to the tail, as in OPA2, so VDD does not reach VCOMP through the gate.
* Each device of the pair and of the mirror is drawn as two units (ng=2), common centroid in its row
* with a dummy at each end.
XMip nd VREP ntail ntail sg13_hv_pmos w=30u l=10u ng=2 as=10.2p ad=10.2p ps=61.36u pd=61.36u  ; 300 um2, 0.26 mV of threshold sigma
XMin VCS VCOMP ntail ntail sg13_hv_pmos w=30u l=10u ng=2 as=10.2p ad=10.2p ps=61.36u pd=61.36u  ; matched to XMip
XMmd nd nd VSS VSS sg13_hv_nmos w=13.6u l=30u ng=2 as=4.62p ad=4.62p ps=28.56u pd=28.56u  ; 2 uA at gm/ID 6 and Vgs under 0.9 V, which leaves the pair its drain headroom
XMmo VCS nd VSS VSS sg13_hv_nmos w=13.6u l=30u ng=2 as=4.62p ad=4.62p ps=28.56u pd=28.56u  ; matched to XMmd

.ends replica_amp
