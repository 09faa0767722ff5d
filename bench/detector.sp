Denvo detector pair, keyed 2.45 GHz carrier at -50 dBm

.include leaves.inc

* OPERATING POINT GUESSES
.include guesses.inc

* SUPPLY AND PINS
* The amplifier and the comparator behind the pair load det and rep as in the receiver.
vsupply vdd 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 {vdd}
vjoint_det det_amplifier det_detector 0
vjoint_out fb out 0

* BOARD NETWORK
.param carrier = 2.45g
.param omega = {6.2831853 * carrier}
* 2.0 mV of peak EMF is -50 dBm and 4.0 mV is -44 dBm
.param emf_peak = 2.0m
.param t_on = 1.5u

* An .ac at 2.45 GHz shows 23.1 fF into the drawn pair's rf at tt, so L resonates 123.1 fF.
.param lmatch = 34.3n

venvelope envelope 0 pwl(0 0 {t_on} 0 {t_on+20n} 1 10 1)
bgenerator emf 0 v = {emf_peak} * v(envelope) * sin(omega * time)
vac emf source dc 0 ac 1
rsource source match 50
lmatch match loss {lmatch}
rloss loss rf {omega * lmatch / 15}
cpad rf 0 100f

.control
save v(det_amplifier) v(rep) v(rst) v(vref)

* OPERATING POINT
op
let rst_level = v(rst)
let vref_level = v(vref)
if rst_level gt 0.1 or vref_level lt 0.4 or vref_level gt 0.52
  echo "detector: no valid operating point, rst $&rst_level V, vref $&vref_level V"
  quit 1
end

* IDLE
* The carrier keys after this run ends, so it takes long steps.
tran 5n 1u
meas tran det_dc_v avg v(det_amplifier) from=0.5u to=1u
meas tran rep_dc_v avg v(rep) from=0.5u to=1u
meas tran det_first find v(det_amplifier) at=0
set det_rest = $&det_dc_v
set rep_rest = $&rep_dc_v
let offset_mv = 1000 * (det_dc_v - rep_dc_v)
let idle_drift_uv = 1e6 * (det_dc_v - det_first)
echo "offset_mv = $&offset_mv"
echo "idle_drift_uv = $&idle_drift_uv"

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
