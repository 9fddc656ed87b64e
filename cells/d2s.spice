.subckt d2s VREG VSS IB OUTP OUTN CLK_OSC

* BIAS
XMbias IB IB VREG VREG sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; 2 uA at Vsg 0.62 V, keeps IB 0.5 V or more below VREG at ff 125 C
XMcopy ntail IB VREG VREG sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 4 uA, long L for the copy ratio
XMntail ntail ntail VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; 4 uA at Vgs 0.43 V

* COMPARATOR 1, PLUS INPUT OUTN
XMin1p load1 OUTN tail1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; gm/ID 15 at the 0.8 V crossing, tail 0.4 V
XMin1n VREG OUTP tail1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; matched to XMin1p
XMtail1 tail1 ntail VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 8 uA, 0.15 V saturation
XMload1 load1 load1 VREG VREG sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 8 uA at Vsg 0.55 V

* COMPARATOR 2, PLUS INPUT OUTP
XMin2p load2 OUTP tail2 VSS sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; same as XMin1p
XMin2n VREG OUTN tail2 VSS sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; same as XMin1n
XMtail2 tail2 ntail VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; same as XMtail1
XMload2 load2 load2 VREG VREG sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; same as XMload1

* MIRRORED OUTPUT STAGE
XMup single load1 VREG VREG sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 8 uA pull-up while OUTN is high
XMcopy2 sink load2 VREG VREG sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 8 uA into the NMOS mirror
XMsink sink sink VSS VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 8 uA at Vgs 0.4 V, small for a fast mirror pole
XMdown single sink VSS VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 8 uA pull-down while OUTP is high

* OUTPUT INVERTER
XMoutn CLK_OSC single VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; sub-ns edges into the delay chain
XMoutp CLK_OSC single VREG VREG sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; twice the NMOS for mobility

.ends d2s
