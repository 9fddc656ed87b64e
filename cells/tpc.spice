.subckt tpc VDD VSS VREG IB IPTAT IGATE VCOMP PD_HV

* OPA2 BIAS
XMb IB IB VDD VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 2 uA in, IB 0.8 to 1 V below VDD
XMtail ntail IB VDD VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 2 uA tail

* OPA2 INPUT PAIR AND MIRROR
* The divider tap (IPTAT) drives the mirror side, so a rising tap raises the output gate and pulls VCOMP down.
XMip nd inp ntail VDD sg13_hv_pmos w=30u l=15u as=10.2p ad=10.2p ps=60.68u pd=60.68u  ; 450 um2, 0.21 mV of threshold sigma; at 900 um2 the
* tap's pole took the TPC margin to 41.5 degrees at fast, -40 C, 3.0 V
XMin ngate vtp ntail VDD sg13_hv_pmos w=30u l=15u as=10.2p ad=10.2p ps=60.68u pd=60.68u  ; matched to XMip
XMmd nd nd VSS VSS sg13_hv_nmos w=8u l=35u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 1 uA at gm/ID 6 and Vgs under 0.9 V, the pair's drain headroom, 280 um2
XMmo ngate nd VSS VSS sg13_hv_nmos w=8u l=35u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; matched to XMmd

XRin IPTAT inp VSS rppd w=0.5u l=20u b=0  ; 10 kOhm input filter, also the break point of the loop testbench

* OUTPUT DEVICE AND MILLER COMPENSATION
* The series resistor is near 1/gm of the output device, so the zero of the Miller capacitor leaves the right half-plane.
XMout VCOMP ngate VSS VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; sinks the divider and pull-up currents
* Without the pull-up, VCOMP rose only through Rl, about 0.45 V/us, and the loop rang for 10 us after a wake.
XRpu VREG VCOMP VSS rppd w=1u l=96.2u b=7  ; 200 kOhm, 4 uA more in XMout
XCc ngate ncz cap_cmim w=36u l=36u  ; 2 pF
XRz ncz VCOMP VSS rppd w=0.5u l=35u b=0

* FEEDBACK DIVIDER AND TEMPERATURE TERM
* dV = VREG - VCOMP = k s + Rl IPTAT - (Rl/Rg) VREG, with k = 1 + Rl/Ru + Rl/Rg and s the sensor's Vsg.
* Every term is a ratio of 1 um wide rppd, as is ptat's Rp, so the resistor corners do not enter.
XRu VREG IPTAT VSS rppd w=1u l=99.72u b=24  ; Ru, 660 kOhm
XRl IPTAT VCOMP VSS rppd w=1u l=101.38u b=10  ; Rl, 295 kOhm, c = 0.92 mV/K with 0.93 uA of i_ptat
XRg IPTAT VSS VSS rppd w=1u l=98.96u b=34  ; Rg, 923 kOhm, takes D = 0.38 V off dV

* SENSOR CURRENT
* The source gate sits a VREG fraction plus a PTAT voltage below VREG, so the source runs near threshold
* when cold and well above it when hot. The sensor's process gain then grows with temperature.
XRa VREG IGATE VSS rppd w=1u l=92.27u b=4  ; 122 kOhm
XRb IGATE VSS VSS rppd w=1u l=99.72u b=24  ; 660 kOhm, so a = 0.16 and 0.36 V of PTAT drive at 27 C
XMcs ns IGATE VREG VREG sg13_lv_pmos w=8.82u l=32u as=3p ad=3p ps=18.32u pd=18.32u  ; current source near threshold, where its
* threshold mismatch moves the sensor current most: 282 um2. W is 10% above the 2/8 um W/L of the fitted cut,
* because the kit's current still falls with L here; vcomp then moves by 1.5 mV at most over corners and temperature.
XMmsd ns ns VSS VSS sg13_lv_nmos w=3u l=12u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; 1:1 mirror in strong inversion
XMmso vtp ns VSS VSS sg13_lv_nmos w=3u l=12u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; matched to XMmsd

* THRESHOLD SENSOR
XMsen vtp vtp VREG VREG sg13_lv_pmos w=200u l=1u as=68p ad=68p ps=400.7u pd=400.7u  ; weak inversion at about 2 uA
* With the sensor off, its gate capacitance carries vtp up with VREG, and only the source current, tens of
* nA when cold at ss, pulls it back. vtp is held at VSS in power-down, so the diode charges it from below.
XMrst vtp PD_HV VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; power-down reset of vtp

.ends tpc
