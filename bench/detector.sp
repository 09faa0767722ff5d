detector pair, keyed 2.45 GHz carrier at -50 dBm

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
isink ibias_det 0 50n

xdut rf ibias_det det rep vdd 0 detector_pair

* AMPLIFIER INPUT LOADS
* 40u x 40u is 2.406 pF at typical, the amplifier's C1
xload_det det virtual_ground cap_cmim w=40u l=40u
xload_rep rep virtual_ground cap_cmim w=40u l=40u
vvirtual virtual_ground 0 0.45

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
save v(det) v(rep) i(vsupply)

* IDLE
* The carrier keys after this run ends, so it takes long steps.
tran 5n 1u
meas tran det_dc_v avg v(det) from=0.5u to=1u
meas tran rep_dc_v avg v(rep) from=0.5u to=1u
meas tran det_first find v(det) at=0
meas tran supply avg i(vsupply) from=0.5u to=1u
set det_rest = $&det_dc_v
set rep_rest = $&rep_dc_v
let offset_mv = 1000 * (det_dc_v - rep_dc_v)
let idle_drift_uv = 1e6 * (det_dc_v - det_first)
* The 50 nA of the sink passes through the pair but belongs to the bias block.
let supply_ua = -1e6 * supply - 0.05
echo "offset_mv = $&offset_mv"
echo "idle_drift_uv = $&idle_drift_uv"
echo "supply_ua = $&supply_ua"

* CARRIER ON
* Gear at 20 ps damps the carrier by 8 % and reads the step 14 % low.
* The trapezoidal rule stays within 1 % of a 2.5 ps reference at the same cost.
alterparam t_on = 20n
reset
option method=trap
tran 20p 3.02u 0 20p
rusage trantime tranpoints
meas tran det_carrier avg v(det) from=2.02u to=3.02u
meas tran rep_carrier avg v(rep) from=2.02u to=3.02u
let step = $det_rest - det_carrier
let level_63 = $det_rest - 0.632 * step
meas tran cross_63 when v(det)=$&level_63 fall=1
let step_mv = 1000 * step
* counted from the middle of the keying edge
let tau_us = 1e6 * (cross_63 - 30e-9)
let rep_shift_uv = 1e6 * ($rep_rest - rep_carrier)
echo "step_mv = $&step_mv"
echo "tau_us = $&tau_us"
echo "rep_shift_uv = $&rep_shift_uv"

* NOISE
noise v(det,rep) vac lin 1 10k 10k
let noise_nv_rthz = 1e9 * onoise_spectrum
echo "noise_nv_rthz = $&noise_nv_rthz"
.endc

.end
