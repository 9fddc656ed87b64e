.subckt tpc VDD VSS VREG IB IPTAT IGATE VCOMP PD_HV RP PTAT_GOOD TAPF INP

* OPA2 BIAS
XMb IB IB VDD VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 2 uA in, IB 0.8 to 1 V below VDD
XMtail ntail IB VDD VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 2 uA tail

* OPA2 INPUT PAIR AND MIRROR
* The divider tap (IPTAT) drives the mirror side, so a rising tap raises the output gate and pulls VCOMP down.
* The pair sits in its own n-well tied to the tail. With the well on VDD, each gate's capacitance to the
* well put a VDD ramp into the tap and the sensor node, and VCOMP moved 22 mV on a 0.3 V/us ramp.
XMip nd INP ntail ntail sg13_hv_pmos w=30u l=15u ng=2 as=10.2p ad=10.2p ps=61.36u pd=61.36u  ; two 15 um units, 450 um2, 0.21 mV of threshold sigma; at 900 um2 the
* tap's pole took the TPC margin to 41.5 degrees at fast, -40 C, 3.0 V
XMin ngate vtp ntail ntail sg13_hv_pmos w=30u l=15u ng=2 as=10.2p ad=10.2p ps=61.36u pd=61.36u  ; matched to XMip, in common centroid
XMmd nd nd VSS VSS sg13_hv_nmos w=8u l=35u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u  ; two 4 um units, 1 uA at gm/ID 6 and Vgs under 0.9 V, the pair's drain headroom, 280 um2
XMmo ngate nd VSS VSS sg13_hv_nmos w=8u l=35u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u  ; matched to XMmd, in common centroid

* The filter's far end (TAPF) and OPA2's input (INP) are separate ports, joined at the level above, so
* that the loops bench can break the TPC loop there with both sides keeping their load.
XRin IPTAT TAPF VSS rppd w=0.5u l=20u b=0  ; 10 kOhm input filter

* OUTPUT DEVICE AND MILLER COMPENSATION
* The series resistor is near 1/gm of the output device, so the zero of the Miller capacitor leaves the right half-plane.
XMout VCOMP ngate VSS VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; sinks the divider and pull-up currents
* Without the pull-up, VCOMP rose only through Rl, about 0.45 V/us, and the loop rang for 10 us after a wake.
XRpu VREG VCOMP VSS rppd w=1u l=96.2u b=7  ; 200 kOhm, 4 uA more in XMout
XCc ngate ncz cap_cmim w=36u l=36u  ; 2 pF
XRz ncz VCOMP VSS rppd w=0.5u l=35u b=0

* FEEDBACK DIVIDER AND TEMPERATURE TERM
* dV = VREG - VCOMP = k s + Rl IPTAT - (Rl/Rg) VREG, with k = 1 + Rl/Ru + Rl/Rg and s the sensor's Vsg.
* Every resistor is a string of straight 1 um rppd strips, as is Rp, so the resistor corners do not enter.
* Units of 40 um (10.35 kOhm) set the ratios; Rg and Rb, which set only D and the VREG fraction, take
* 320 um strips of the same width.
XRu1 VREG u1 VSS tpc_unit4  ; Ru, 20 units, 207 kOhm
XRu2 u1 u2 VSS tpc_unit4
XRu3 u2 u3 VSS tpc_unit4
XRu4 u3 u4 VSS tpc_unit4
XRu5 u4 IPTAT VSS tpc_unit4
XRl1 IPTAT l1 VSS tpc_unit4  ; Rl, 22 units, 228 kOhm: Rl/Rp = 5.5, c = 0.70 mV/K
XRl2 l1 l2 VSS tpc_unit4
XRl3 l2 l3 VSS tpc_unit4
XRl4 l3 l4 VSS tpc_unit4
XRl5 l4 l5 VSS tpc_unit4
XRl6 l5 l6 VSS rppd w=1u l=40u b=0
XRl7 l6 VCOMP VSS rppd w=1u l=40u b=0
* Across Rl, Cf puts a zero at 1/(2 pi Rl Cf), about 0.7 MHz, against the tap's pole (the divider's
* 100 kOhm on OPA2's input gate) and OPA2's output pole, which took the margin at the loaded break to
* 50.5 degrees at slow_lowrc, -40 C. A larger Miller capacitor would slow the wake instead.
XCf IPTAT VCOMP cap_cmim w=26u l=26u  ; 1 pF: 61.6 degrees at that corner, 0.5 pF gave 56.2
XRg1 IPTAT g1 VSS tpc_long4  ; Rg, 196 units, 2.03 MOhm: D = 0.135 V
XRg2 g1 g2 VSS tpc_long4
XRg3 g2 g3 VSS tpc_long4
XRg4 g3 g4 VSS tpc_long4
XRg5 g4 g5 VSS tpc_long4
XRg6 g5 g6 VSS tpc_long4
XRg7 g6 VSS VSS tpc_unit4

* PTAT RESISTOR
* ptat's Delta-VGS across Rp sets i_ptat. Rp sits here, among Rl's units, because Rl/Rp sets c.
XRp VREG RP VSS tpc_unit4  ; 4 units, 41.4 kOhm

* SENSOR CURRENT
* The source gate sits a VREG fraction plus a PTAT voltage below VREG, so the source runs near threshold
* when cold and well above it when hot. The sensor's process gain then grows with temperature.
XRa1 VREG a1 VSS tpc_unit4  ; Ra, 12 units, 124 kOhm
XRa2 a1 a2 VSS tpc_unit4
XRa3 a2 IGATE VSS tpc_unit4
XRb IGATE VSS VSS tpc_long8  ; Rb, 64 units, 662 kOhm: a = 0.16 and 0.38 V of PTAT drive at 27 C
XMcs ns IGATE VREG VREG sg13_lv_pmos w=8.82u l=32u as=3p ad=3p ps=18.32u pd=18.32u  ; current source near threshold, where its
* threshold mismatch moves the sensor current most: 282 um2. W is 10% above the 2/8 um W/L of the fitted cut,
* because the kit's current still falls with L here; vcomp then moves by 1.5 mV at most over corners and temperature.
XMmsd ns ns VSS VSS sg13_lv_nmos w=3u l=12u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u  ; 1:1 mirror in strong inversion, two 1.5 um units
XMmso vtp ns VSS VSS sg13_lv_nmos w=3u l=12u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u  ; matched to XMmsd, in common centroid

* THRESHOLD SENSOR
XMsen vtp vtp VREG VREG sg13_lv_pmos w=80u l=4u ng=8 as=27.2p ad=27.2p ps=160.68u pd=160.68u  ; weak inversion, 0.7 uA at 27 C, in 10 um fingers
* With the sensor off, its gate capacitance carries vtp up with VREG, and only the source current, tens of
* nA when cold at ss, pulls it back. vtp is held at VSS in power-down, so the diode charges it from below.
XMrst vtp PD_HV VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; power-down reset of vtp
* The reset also holds until ptat is good, because OPA2's well rides on its tail: as the tail rose with VREG
* in the wake, it coupled vtp above VREG before the sensor had current, and the loop stuck with VCOMP at VREG.
XMgi ptbad PTAT_GOOD VREG VREG sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; inverter on VREG, as PTAT_GOOD
XMgn ptbad PTAT_GOOD VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; inverter
XMrsg vtp ptbad VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; wake reset of vtp

.ends tpc

.subckt tpc_unit4 A B VSS
XR1 A n1 VSS rppd w=1u l=40u b=0
XR2 n1 n2 VSS rppd w=1u l=40u b=0
XR3 n2 n3 VSS rppd w=1u l=40u b=0
XR4 n3 B VSS rppd w=1u l=40u b=0
.ends tpc_unit4

.subckt tpc_long4 A B VSS
XR1 A n1 VSS rppd w=1u l=320u b=0
XR2 n1 n2 VSS rppd w=1u l=320u b=0
XR3 n2 n3 VSS rppd w=1u l=320u b=0
XR4 n3 B VSS rppd w=1u l=320u b=0
.ends tpc_long4

.subckt tpc_long8 A B VSS
XS1 A m VSS tpc_long4
XS2 m B VSS tpc_long4
.ends tpc_long8
