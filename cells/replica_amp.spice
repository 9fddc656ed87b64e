.subckt replica_amp VDD VSS VREG IB VCOMP VREP VCS VCTRL

* OPA1 BIAS
XMb IB IB VDD VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 2 uA in, IB 0.8 to 1 V below VDD
XMtail ntail IB VDD VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 2 uA tail, 1:1 to keep gm and crossover low

* OPA1 INPUT PAIR AND MIRROR
* VREP drives the mirror side, so a rising VREP raises VCS and pulls VREP back down.
XMip nd VREP ntail VDD sg13_hv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; 40 um2 for about 1 mV offset
XMin VCS VCOMP ntail VDD sg13_hv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; matched to XMip
XMmd nd nd VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 1 uA, long for gain and matching
XMmo VCS nd VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; matched to XMmd

* LOOP COMPENSATION
Xcvcs VCS VSS cap_cmim w=36u l=36u  ; 2 pF, dominant pole with the tail gates, 1.8 MHz crossover

* VCTRL COPY
* This half-cell has both loads diode-connected and the ring's tail current, so VCTRL sits at the
* replica low level and can never leave 0 to VREG. The ring loads hang on VCTRL, not on VCOMP.
XMgpd VCTRL VCTRL VREG VREG sg13_lv_pmos w=1.3u l=2u as=0.442p ad=0.442p ps=3.28u pd=3.28u  ; as a ring load
XMgpc VCTRL VCTRL VREG VREG sg13_lv_pmos w=1.3u l=2u as=0.442p ad=0.442p ps=3.28u pd=3.28u  ; as a ring load
XMgi VCTRL VREG tg VSS sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; as a ring input, held on
XMgt tg VCS VSS VSS sg13_hv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; as a ring tail, 10 uA

.ends replica_amp
