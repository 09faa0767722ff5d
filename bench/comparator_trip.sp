Denvo comparator alone, rising trip on a slow ramp

* SUPPLY AND BIAS
* bbias stands in for the bias block, which sinks a PTAT current from ibias, 50 nA at 27 C.
vsupply vdd 0 {vdd}
bbias ibias 0 i = 50n * (temper + 273.15) / 300.15
vreference ref 0 0.45
vrst rst 0 pwl(0 {vdd} 2u {vdd} 2.02u 0)

* TRIM CODE 100
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 {vdd}

* RAMP
* in leaves ref 20 us after rst falls and climbs 40 mV in 200 us, as in the block bench.
vin in ref pwl(0 0 22u 0 222u 40m)

xdut in ref rst trim0 trim1 trim2 ibias data vdd 0 comparator
cdata data 0 10f

.control
save v(data) v(in) v(ref) v(vdd)
tran 50n 222u
let half = v(vdd)[0] / 2
meas tran t_rise when v(data)=$&half rise=1 from=22u
let rise_trip_mv = 40 * (t_rise - 22u) / 200u
echo "rise_trip_mv = $&rise_trip_mv"
.endc

.end
