.subckt regulator VDD VSS VBG IB PD_HV BGOOD VREG VFB

* BIAS
XMB0 IB IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 2 uA diode, IB 0.8 to 1 V below VDD
XMB1 tail IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 2 uA tail
XMB2 nb IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 2 uA into nb
XMB3 nb nb VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; nb diode, 2 uA
XMB4 ss IB VDD VDD sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; 0.25 uA soft-start charge

* FIRST STAGE
* 1 uA a side at gm/ID about 13 sets the 1 MHz crossing with Cc
XMA n1 VBG tail VDD sg13_hv_pmos w=24u l=3u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u  ; 1 uA at gm/ID 13, 72 um2 for VREG's offset
XMSS n1 ss tail VDD sg13_hv_pmos w=24u l=3u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u  ; as XMA, takes the tail while ss is below VBG
XMF nm VFB tail VDD sg13_hv_pmos w=24u l=3u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u  ; as XMA
XML1 nm nm VSS VSS sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 1 uA mirror load, long for gain, 16 um2 for VREG's offset
XML2 n1 nm VSS VSS sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; as XML1

* SECOND STAGE
* non-inverting, so the pass gate rises with n1 and Cc stays outside the amplifier
XM6 n6 n1 VSS VSS sg13_hv_nmos w=20u l=2u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u  ; twice the W/L of XM9 so n1 = nb holds the pass device off
XM7 n6 n6 VDD VDD sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 1:1 mirror, up to 16 uA
XM8 gate n6 VDD VDD sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; as XM7
* 16 uA sink shared between XM8 and the gate diode
XM9 gate nbs VSS VSS sg13_hv_nmos w=16u l=2u ng=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; 16 uA, 8 times XMB3

* PASS DEVICE
* mirror of the gate diode at 20:1, 0.25 mA at about 12 uA in the diode.
* The pass device is kept narrow so that the gate pole stays near 30 MHz at 20 uA of load.
XMD gate gate VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; gate diode, 1/20 of XMP
XMP VREG gate VDD VDD sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u  ; 0.25 mA at about 1.2 V Vsg, 1.8 V of drop at 3.0 V

* COMPENSATION AND DECOUPLING
XCC VREG n1 cap_cmim w=36.5u l=36.5u
XCD1 VREG VSS cap_cmim w=58u l=58u
XCD2 VREG VSS cap_cmim w=58u l=58u
XCD3 VREG VSS cap_cmim w=58u l=58u
XCD4 VREG VSS cap_cmim w=58u l=58u

* SOFT START
* 0.25 uA into 1 pF gives about 5 us to 1.2 V
XCSS ss VSS cap_cmim w=26u l=26u
XMSR ss enb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; soft-start reset
* XM9 gate follows nb through about 0.3 us of RC after release, and n1 starts from nb,
* where XM6 outweighs XM9. The pass device therefore starts off and its current is
* bounded by 20 times XM9 while n1 slews to its operating point.
XMNS nbs en nb VSS sg13_hv_nmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; about 300 kOhm with XCNS
XMPK n1 enb nb VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; park switch
XCNS nbs VSS cap_cmim w=26u l=26u
XMNR nbs enb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; ramp reset

* HEADROOM CHECK
* a starved input stage would leave n1 low and the pass device on, so a replica of one
* input device at four times the current density must carry its current before release
XMR1 rs IB VDD VDD sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 1 uA replica tail
XMR2 rd VBG rs VDD sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; four times the density of XMF
XMR3 rd rd VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 1 uA diode
XMR4 low rd VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 1:1 copy of XMR3
XMR5 low IB VDD VDD sg13_hv_pmos w=1.6u l=2u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u  ; 0.8 uA reference

* ENABLE
XMI1 bgoodb BGOOD VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; inverter
XMI2 bgoodb BGOOD VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; inverter
XMN1 nor1 PD_HV VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; three-input NOR
XMN2 nor2 bgoodb nor1 VDD sg13_hv_pmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; three-input NOR
XMN3 en low nor2 VDD sg13_hv_pmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; three-input NOR
XMN4 en PD_HV VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; three-input NOR
XMN5 en bgoodb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; three-input NOR
XMN6 en low VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; three-input NOR
XMI3 enb en VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; inverter
XMI4 enb en VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; inverter

* SHUTDOWN
XMPU gate en VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; holds the pass gate at VDD against XM9
* empties 20 pF in well under 1 us
XMDIS VREG PD_HV VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; empties 20 pF in well under 1 us

.ends regulator
