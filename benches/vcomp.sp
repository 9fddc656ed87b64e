Lubtick vcomp: tpc alone at its tt operating point, the ptat currents forced from sources
.include ../cells/tpc.spice

* SUPPLIES AND INPUTS
Vdd vdd 0 {vdd}
Vreg vreg 0 1.2
Vpd pd_hv 0 0
Vgood ptat_good vreg 0  ; PTAT_GOOD high
Iib ib 0 2u  ; OPA2 bias, sunk as the bias block does

* PTAT CURRENTS
* Taken at 27 C from ptat and tpc together on a 1.2 V VREG, 60 us after VREG rose, with PD_HV low
* and the same schematics: i_ptat copy into the tap, four gate copies out of IGATE, and the
* Delta-VGS pair's current out of RP.
Iptat 0 iptat 0.920u
Igate igate 0 3.720u
Irp rp 0 1.837u

* BLOCK
Xtpc vdd 0 vreg ib iptat igate vcomp pd_hv rp ptat_good tpc_inp tpc_inp tpc

.control
op
let vcomp = v(vcomp)
echo "vcomp_v = $&vcomp"
.endc
.end
