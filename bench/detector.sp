detector pair, keyed 2.45 GHz carrier at -50 dBm

.include leaves_nodeset.inc

* SUPPLY AND BIAS
* vmeter measures the pair's own supply
vsupply vdd 0 {vdd}
vmeter vdd vdd_pair 0
xbias vdd 0 vref rst ibias_det ibias_amp ibias_cmp bias

* PAIR AND ITS LOAD
* The amplifier and the comparator behind it load det and rep as in the receiver.
xdetector rf ibias_det det_amplifier rep vdd_pair 0 detector_pair
xamplifier det_amplifier rep out out vref rst ibias_amp vdd 0 amplifier
xcomparator out vref rst 0 0 vdd ibias_cmp data vdd 0 comparator
cdata data 0 10f

* TOP-LEVEL WIRE LOADS
cw_det det_amplifier 0 4f
cw_rep rep 0 4f
cw_out out 0 6f
cw_vref vref 0 12f
cw_rst rst 0 12f
cw_ibias_det ibias_det 0 8f
cw_ibias_amp ibias_amp 0 6f
cw_ibias_cmp ibias_cmp 0 8f
cw_data data 0 3f

* BOARD NETWORK
.param carrier = 2.45g
.param omega = {6.2831853 * carrier}
* 2.0 mV of peak EMF is -50 dBm and 4.0 mV is -44 dBm
.param emf_peak = 2.0m
.param t_on = 1.5u

* An .ac at 2.45 GHz shows 13.8 fF into rf at tt (13.6 to 14.1 fF over the corners), so L resonates 113.8 fF.
.param lmatch = 37.1n

venvelope envelope 0 pwl(0 0 {t_on} 0 {t_on+20n} 1 10 1)
bgenerator emf 0 v = {emf_peak} * v(envelope) * sin(omega * time)
vac emf source dc 0 ac 1
rsource source match 50
lmatch match loss {lmatch}
rloss loss rf {omega * lmatch / 15}
cpad rf 0 100f

.control
save v(det_amplifier) v(rep) i(vmeter)

* IDLE
* The carrier keys after this run ends, so it takes long steps.
tran 5n 1u
meas tran det_dc_v avg v(det_amplifier) from=0.5u to=1u
meas tran rep_dc_v avg v(rep) from=0.5u to=1u
meas tran det_first find v(det_amplifier) at=0
meas tran supply avg i(vmeter) from=0.5u to=1u
set det_rest = $&det_dc_v
set rep_rest = $&rep_dc_v
let offset_mv = 1000 * (det_dc_v - rep_dc_v)
let idle_drift_uv = 1e6 * (det_dc_v - det_first)
* includes the 50 nA mirror input at ibias_det, which the budget counts as the bias block's
let supply_ua = 1e6 * supply
echo "offset_mv = $&offset_mv"
echo "idle_drift_uv = $&idle_drift_uv"
echo "supply_ua = $&supply_ua"

* CARRIER ON
* The time constant of the step is not measured here, because C1 into the OTA's
* feedback makes det move in two steps. The band bench measures the cascade.
* Gear at 20 ps damps the carrier by 8 % and reads the step 14 % low.
* The trapezoidal rule stays within 1 % of a 2.5 ps reference at the same cost.
alterparam t_on = 20n
reset
option method=trap
tran 20p 3.02u 0 20p
rusage trantime tranpoints
meas tran det_carrier avg v(det_amplifier) from=2.02u to=3.02u
meas tran rep_carrier avg v(rep) from=2.02u to=3.02u
let step = $det_rest - det_carrier
let step_mv = 1000 * step
let rep_shift_uv = 1e6 * ($rep_rest - rep_carrier)
echo "step_mv = $&step_mv"
echo "rep_shift_uv = $&rep_shift_uv"

* NOISE
noise v(det_amplifier,rep) vac lin 1 10k 10k
let noise_nv_rthz = 1e9 * onoise_spectrum
echo "noise_nv_rthz = $&noise_nv_rthz"
.endc

.end
