Lubtick core: ptat, TPC, replica loop and ring from a 1.2 V rail, and the vcomp that the ring needs for 8 MHz
.include ../cells/ptat.spice
.include ../cells/tpc.spice
.include ../cells/replica_amp.spice
.include ../cells/osc_core.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vreg vreg_src 0 1.2
Rreg vreg_src vreg 2
Creg vreg 0 20p  ; regulator output capacitor

* BIAS CURRENTS, sunk out of each consumer as the bias block does
Itpc ib_tpc 0 2u
Irep ib_rep 0 2u

* RING START, as por_n releases it
Vpor por_src 0 PWL(0 0 50n 0 51n 1.2)
Rpor por_src por_n 1k

* CORE
* The replica loop takes vcomp from tpc through Rsel, or from the forcing source through Rforce,
* which has about the closed-loop output resistance of tpc.
Rpd pd_hv 0 10k
Xptat vdd 0 vreg pd_hv iptat igate ptat_good rp ptat
Xtpc vdd 0 vreg ib_tpc iptat igate vcomp 0 rp ptat_good tpc_inp tpc_inp tpc
Rsel vcomp vcomp_in 1
Vforce vforce 0 0.45
Rforce vforce vcomp_in 1e12
Xrep vdd 0 vreg ib_rep vcomp_in vrep vcs replica_amp
Xosc vreg 0 vcs vctrl vrep outp outn por_n osc_core

* D2S INPUT LOAD
XMlp 0 outp 0 0 sg13_lv_nmos w=1.5u l=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMln 0 outn 0 0 sg13_lv_nmos w=1.5u l=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u

.control
save v(outp) v(outn) v(vcomp) v(vcs) i(Vreg) i(Vdd)

* CLOSED LOOP
tran 1n 8u 0 1n
let vdiff = v(outp) - v(outn)
meas tran ta when vdiff=0.1 rise=12
meas tran tb when vdiff=0.1 rise=36
let freq = 24 / (tb - ta) / 1e6
echo "freq_mhz = $&freq"
meas tran vcomp_v avg v(vcomp) from=$&ta to=$&tb
meas tran vcs_v avg v(vcs) from=$&ta to=$&tb
meas tran vmax max v(outp) from=$&ta to=$&tb
meas tran vmin min v(outp) from=$&ta to=$&tb
let swing = vmax - vmin
echo "swing_v = $&swing"
meas tran ireg avg i(Vreg) from=$&ta to=$&tb
meas tran idd avg i(Vdd) from=$&ta to=$&tb
let core = -ireg * 1e6
let vddc = -idd * 1e6
echo "core_ua = $&core"
echo "vdd_ua = $&vddc"
set vcomp_tpc = "$&vcomp_v"
set freq_tpc = "$&freq"

* NEEDED VCOMP
* A secant search on ln(f) against the forced vcomp, from the closed-loop point and 10 mV above it,
* at most five steps, ending once a step is below 0.2 mV. The last two points give the slope S.
alter rsel = 1e12
alter rforce = 10k
let g_start = ln($freq_tpc * 1e6 / 8e6)
let v_start = $vcomp_tpc + 0.01
set g_old = "$&g_start"
set v_old = "$vcomp_tpc"
set v_new = "$&v_start"
set done = 0
repeat 5
  let gap = abs($v_new - $v_old)
  if gap < 2e-4
    set done = 1
  end
  if $done = 0
    alter vforce dc = $v_new
    tran 1n 8u 0 1n
    let vdiff = v(outp) - v(outn)
    meas tran ta when vdiff=0.1 rise=12
    meas tran tb when vdiff=0.1 rise=36
    let g_new = ln(24 / (tb - ta) / 8e6)
    let v_new = $v_new
    let v_old = $v_old
    let g_old = $g_old
    let slope = (g_new - g_old) / (v_new - v_old)
    let move = -g_new / slope
    if move > 0.1
      let move = 0.1
    end
    if move < -0.1
      let move = -0.1
    end
    let v_next = v_new + move
    echo "vcomp $&v_new V: ln(f / 8 MHz) = $&g_new"
    set v_old = "$&v_new"
    set g_old = "$&g_new"
    set v_new = "$&v_next"
    set slope = "$&slope"
  end
end
let vcomp_need_v = $v_old
let slope_per_v = -$slope
let vcomp_error_mv = 1000 * ($vcomp_tpc - vcomp_need_v)
let residual_pct = 100 * $g_old
echo "vcomp_need_v = $&vcomp_need_v"
echo "slope_per_v = $&slope_per_v"
echo "vcomp_error_mv = $&vcomp_error_mv"
echo "need_residual_pct = $&residual_pct"
.endc
.end
