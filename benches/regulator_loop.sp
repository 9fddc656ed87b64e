Lubtick regulator loop gain and VREG load step

.include ../cells/regulator.spice

* SUPPLIES AND INPUTS
Vsup vdd 0 {vdd}
Vref vbg_src 0 DC {vbg} AC 1
Rref vbg_src vbg 10k
Rpd pd_hv 0 10k
Rgood vdd bgood 10k
* bias output of 2 uA, as the bias cell sinks it
Ibias ib 0 2u

xreg vdd 0 vbg ib pd_hv bgood vreg regulator

* LOAD
* ring, d2s and sensor are current sources, the worst case for the VREG pole
Iload vreg 0 DC 200u PULSE(200u 250u 1u 1n 1n 61.5n 125n 16)
Cwire_vreg vreg 0 1p

.control
save v(vreg) v(vbg)
op
let vreg_dc_v = v(vreg)
echo "vreg_dc_v = $&vreg_dc_v"

* The cell has no separate sense pin, so the loop is taken from the closed-loop
* response to VBG. With a symmetric input pair T = H/(1-H).
ac dec 40 1k 1g
let h = v(vreg)/v(vbg)
let t = h/(1 - h)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0 fall=1
meas ac phase find tph at=ugf
let regulator_pm_deg = 180 + phase
let regulator_ugf_mhz = ugf/1e6
meas ac gain_dc_db find tdb at=1k
echo "regulator_pm_deg = $&regulator_pm_deg"
echo "regulator_ugf_mhz = $&regulator_ugf_mhz"

* light load
alter iload dc=20u
ac dec 40 1k 1g
let h = v(vreg)/v(vbg)
let t = h/(1 - h)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_light when tdb=0 fall=1
meas ac phase_light find tph at=ugf_light
let regulator_pm_light_deg = 180 + phase_light
let regulator_ugf_light_mhz = ugf_light/1e6
echo "regulator_pm_light_deg = $&regulator_pm_light_deg"
echo "regulator_ugf_light_mhz = $&regulator_ugf_light_mhz"

* 50 uA steps at 8 MHz on 0.2 mA
alter iload dc=200u
tran 0.2n 3u 0 1n
meas tran vreg_ref find v(vreg) at=0.99u
meas tran vreg_hi max v(vreg) from=1u to=3u
meas tran vreg_lo min v(vreg) from=1u to=3u
let up = vreg_hi - vreg_ref
let down = vreg_ref - vreg_lo
let vreg_step_mv = 1000*up
if down > up
  let vreg_step_mv = 1000*down
end
echo "vreg_step_mv = $&vreg_step_mv"
.endc
.end
