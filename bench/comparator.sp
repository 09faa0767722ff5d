comparator bench: trips, hysteresis, delay, supply and trim codes

.param code0=0 code1=0 code2=1

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vground vss 0 0
vref ref 0 0.45
ibias ibias 0 50n

* TRIM PINS
vtrim0 trim0 0 {vdd*code0}
vtrim1 trim1 0 {vdd*code1}
vtrim2 trim2 0 {vdd*code2}

* STIMULUS
* rst is high for 30 us while in sits 60 mV above ref, then in ramps up to 40 mV and down, then steps to 40 mV
vrst rst 0 pwl(0 {vdd} 30u {vdd} 30.1u 0)
vin in ref pwl(0 60m 15u 60m 20u 0 50u 0 250u 40m 450u 0 500u 0 500.01u 40m 520u 40m 520.01u 0)

xdut in ref rst trim0 trim1 trim2 ibias data vdd vss comparator
cdata data vss 10f

.control
save v(data) v(in) v(ref) v(vdd) i(vsupply)
let ramp_start = 50u
let ramp_peak = 250u
let ramp_end = 450u
let step_end = 500.01u

* NOMINAL CODE 100
tran 20n 530u
let half = v(vdd)[0] / 2
set half = "$&half"
meas tran held_data_v max v(data) from=1u to=29u
meas tran t_rise when v(data)=$half rise=1 from=$&ramp_start to=$&ramp_peak
meas tran t_fall when v(data)=$half fall=1 from=$&ramp_peak to=$&ramp_end
meas tran t_data when v(data)=$half rise=1 from=$&step_end
meas tran supply_a avg i(vsupply) from=40u to=48u
meas tran supply_high_a avg i(vsupply) from=510u to=519u
let rise_trip_mv = 40 * (t_rise - ramp_start) / (ramp_peak - ramp_start)
let fall_trip_mv = 40 - 40 * (t_fall - ramp_peak) / (ramp_end - ramp_peak)
let hysteresis_mv = rise_trip_mv - fall_trip_mv
let delay_us = (t_data - step_end) * 1e6
let supply_ua = -supply_a * 1e6 - 0.05
let supply_high_ua = -supply_high_a * 1e6 - 0.05
let held_data_mv = held_data_v * 1000
echo "rise_trip_mv = $&rise_trip_mv"
echo "fall_trip_mv = $&fall_trip_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "delay_us = $&delay_us"
echo "supply_ua = $&supply_ua"
echo "supply_high_ua = $&supply_high_ua"
echo "held_data_mv = $&held_data_mv"

* TRIM CODES
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $code % 2
  let bit1 = floor($code / 2) % 2
  let bit2 = floor($code / 4)
  alterparam code0 = $&bit0
  alterparam code1 = $&bit1
  alterparam code2 = $&bit2
  reset
  tran 50n 260u
  meas tran t_trip when v(data)=$half rise=1 from=$&ramp_start to=$&ramp_peak
  let trip_mv = 40 * (t_trip - ramp_start) / (ramp_peak - ramp_start)
  echo trip_code{$code}_mv = $&trip_mv
  destroy
end
.endc

.end
