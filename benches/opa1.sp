Lubtick OPA1: replica_amp alone, its loop closed through a replica half-cell
.include ../cells/replica_amp.spice

* SUPPLIES AND INPUTS
Vdd vdd 0 {vdd}
Vreg vreg 0 1.2
Ib ib 0 2u
Vcomp vcomp 0 0.433

* AMPLIFIER
Xamp vdd 0 vreg ib vcomp vrep vcs replica_amp

* REPLICA HALF-CELL, as in osc_core
XMrpd vrep vrep vreg vreg sg13_lv_pmos w=2.6u l=4u as=0.884p ad=0.884p ps=5.88u pd=5.88u
XMrpc vrep vctrl vreg vreg sg13_lv_pmos w=2.6u l=4u as=0.884p ad=0.884p ps=5.88u pd=5.88u
XMri vrep vreg tr 0 sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtr tr vcs 0 0 sg13_hv_nmos w=32u l=8u as=10.88p ad=10.88p ps=64.68u pd=64.68u

* VCTRL COPY HALF-CELL, both loads diode-connected
XMcpd vctrl vctrl vreg vreg sg13_lv_pmos w=2.6u l=4u as=0.884p ad=0.884p ps=5.88u pd=5.88u
XMcpc vctrl vctrl vreg vreg sg13_lv_pmos w=2.6u l=4u as=0.884p ad=0.884p ps=5.88u pd=5.88u
XMci vctrl vreg tc 0 sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtc tc vcs 0 0 sg13_hv_nmos w=32u l=8u as=10.88p ad=10.88p ps=64.68u pd=64.68u

.control
op
let vcs_v = v(vcs)
let vrep_v = v(vrep)
let vctrl_v = v(vctrl)
echo "vcs_v = $&vcs_v"
echo "vrep_v = $&vrep_v"
echo "vctrl_v = $&vctrl_v"
.endc
.end
