detector pair at rest, baseband resistance at det

* SUPPLY AND BIAS
* bbias stands in for the bias block, which sinks a PTAT current from ibias_det, 50 nA at 27 C.
vsupply vdd 0 {vdd}
bbias ibias_det 0 i = 50n * (temper + 273.15) / 300.15

* PAIR AND ITS LOAD
* rf sees the generator's 50 ohm at baseband, and det and rep each see the amplifier's C1.
rsource rf 0 50
xdut rf ibias_det det rep vdd 0 detector_pair
xc1_det det 0 cap_cmim w=40u l=40u
xc1_rep rep 0 cap_cmim w=40u l=40u

* PROBE
iprobe 0 det dc 0 ac 1

.control
op
let det_rest_mv = 1e3 * v(det)
let rep_rest_mv = 1e3 * v(rep)
let offset_uv = 1e6 * (v(det) - v(rep))
echo "det_rest_mv = $&det_rest_mv"
echo "rep_rest_mv = $&rep_rest_mv"
echo "offset_uv = $&offset_uv"

ac lin 1 1k 1k
let det_kohm = mag(v(det)) / 1e3
echo "det_kohm = $&det_kohm"
.endc

.end
