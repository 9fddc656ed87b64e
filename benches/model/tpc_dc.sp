Lubtick model fit: ptat and tpc at DC, from a forced VREG
* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vreg vreg_src 0 @VREG@
Rreg vreg_src vreg 2
Itpc ib_tpc 0 2u
Rpd pd_hv 0 10k

* BLOCKS
* Vptat carries i_ptat from ptat into the divider tap.
Xptat vdd 0 vreg pd_hv iptat_out igate ptat_good rp ptat
Vptat iptat_out iptat 0
Xtpc vdd 0 vreg ib_tpc iptat igate vcomp 0 rp ptat_good tpc_inp tpc_inp tpc

* RESISTOR COPIES
@RESISTORS@

.control
op
let sensor = v(vreg) - v(xtpc.vtp)
let offset = v(iptat) - v(xtpc.vtp)
let ip = i(vptat)
let vc = v(vcomp)
echo "sensor_v = $&sensor"
echo "offset_v = $&offset"
echo "iptat_a = $&ip"
echo "vcomp_v = $&vc"
@RESISTOR_PRINTS@
alter vreg dc = @VREG_HIGH@
op
let sensor = v(vreg) - v(xtpc.vtp)
echo "sensor_high_v = $&sensor"
.endc
