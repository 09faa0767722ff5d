comparator bench: trips, hysteresis, delay, supply and trim codes

.param code0=0 code1=0 code2=1
* The first run measures the trips, and the second steps 5 mV past each.
.param rise_step=40m fall_step=0
* Each run ramps the supply at zero time, and the test signals start once rst from
* the bias block has fallen at every corner.
.param start=2.5m

* SUPPLY AND BIAS
* The bias block gives ibias, ref and rst. Its other two outputs end in the diodes
* that the detector pair and the amplifier present. vmeter measures the comparator's own supply.
vsupply vdd 0 pwl(0 0 1u {vdd})
vmeter vdd vdd_comparator 0
xbias vdd 0 ref rst ibias_det ibias_amp ibias bias
xload_det ibias_det ibias_det vdd vdd sg13_lv_pmos w=1u l=20u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xload_amp ibias_amp ibias_amp vdd vdd sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* TRIM PINS
vtrim0 trim0 0 {vdd*code0}
vtrim1 trim1 0 {vdd*code1}
vtrim2 trim2 0 {vdd*code2}

* STIMULUS
* in sits 60 mV above ref while rst is high and ramps to 40 mV and back. It then steps to
* rise_step, is held 300 mV up for 16 us and steps down to fall_step, all with 20 ns edges.
* Last it is held 300 mV up for 16 us and returns to ref as one pole, as out does after a
* bit, and the same from 40 mV. breturn takes over each return within its 20 ns edge.
.param pole=1u strong_end={start+616u} weak_end={start+716u}
vin in return pwl(0 60m {start-100u} 60m {start-95u} 0 {start+50u} 0 {start+250u} 40m {start+450u} 0
+ {start+500u} 0 {start+500.02u} {rise_step} {start+520u} {rise_step} {start+520.02u} 300m
+ {start+536.02u} 300m {start+536.04u} {fall_step} {start+550u} {fall_step} {start+550.02u} 0
+ {start+600u} 0 {start+600.02u} 300m {strong_end} 300m {strong_end+20n} 0
+ {start+700u} 0 {start+700.02u} 40m {weak_end} 40m {weak_end+20n} 0)
breturn return ref v = (time < {strong_end} ? 0 : 300m*min(1, (time-{strong_end})/20n)*exp(-(time-{strong_end})/{pole}))
+ + (time < {weak_end} ? 0 : 40m*min(1, (time-{weak_end})/20n)*exp(-(time-{weak_end})/{pole}))

xdut in ref rst trim0 trim1 trim2 ibias data vdd_comparator 0 comparator
cdata data 0 10f

* STEP CONTROL
* The kit's PSP model has no Newton limiting. A long step across data's edge sends the
* iterates tens of volts off and then to NaN, every shorter retry starts from there, and
* the run stops on a time step too small. trtol=1 keeps the step short at the edge. It is
* set in the netlist because reset drops options set in the control block.
.option trtol=1

.control
save v(data) v(in) v(ref) v(vdd) v(rst) i(vmeter)
* windows at start plus 50, 250, 450, 500 and 536 us, and the returns at 616 and 716 us
let ramp_start = 2.55m
let ramp_peak = 2.75m
let ramp_end = 2.95m
let rise_step_end = 3.00002m
let fall_step_end = 3.03604m

* NOMINAL CODE 100
tran 50n 3.25m uic
let half = v(vdd)[length(time) - 1] / 2
set half = "$&half"
meas tran rst_release when v(rst)=$half fall=1
* Held low from the ramp to the release of rst, which comes before 1 ms at fast_hot_low.
* The window closes 1 us early, since the release time is passed on with six digits
* and the rounding can reach into the rising edge of data that follows it.
let held_end = rst_release - 1e-6
meas tran held_data_v max v(data) from=10u to=$&held_end
meas tran t_rise when v(data)=$half rise=1 from=$&ramp_start to=$&ramp_peak
meas tran t_fall when v(data)=$half fall=1 from=$&ramp_peak to=$&ramp_end
meas tran supply_a avg i(vmeter) from=2.54m to=2.548m
meas tran supply_high_a avg i(vmeter) from=3.01m to=3.019m
let rise_trip_mv = 40 * (t_rise - ramp_start) / (ramp_peak - ramp_start)
let fall_trip_mv = 40 - 40 * (t_fall - ramp_peak) / (ramp_end - ramp_peak)
let hysteresis_mv = rise_trip_mv - fall_trip_mv
* both include the 50 nA mirror input at ibias, which the budget counts as the bias block's
let supply_ua = supply_a * 1e6
let supply_high_ua = supply_high_a * 1e6
let held_data_mv = held_data_v * 1000
let rst_release_us = rst_release * 1e6
echo "rise_trip_mv = $&rise_trip_mv"
echo "fall_trip_mv = $&fall_trip_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "supply_ua = $&supply_ua"
echo "supply_high_ua = $&supply_high_ua"
echo "held_data_mv = $&held_data_mv"
echo "rst_release_us = $&rst_release_us"

* RETURNS
* Fall of data after each return starts, and how far in still stood above ref then
meas tran t_strong_fall when v(data)=$half fall=1 from=3.116m
meas tran t_weak_fall when v(data)=$half fall=1 from=3.216m
meas tran strong_level find v(in) at=$&t_strong_fall
meas tran strong_ref find v(ref) at=$&t_strong_fall
meas tran weak_level find v(in) at=$&t_weak_fall
meas tran weak_ref find v(ref) at=$&t_weak_fall
let strong_fall_us = (t_strong_fall - 3.116m) * 1e6
let strong_trip_mv = (strong_level - strong_ref) * 1000
let weak_fall_us = (t_weak_fall - 3.216m) * 1e6
let weak_trip_mv = (weak_level - weak_ref) * 1000
echo "strong_fall_us = $&strong_fall_us"
echo "strong_trip_mv = $&strong_trip_mv"
echo "weak_fall_us = $&weak_fall_us"
echo "weak_trip_mv = $&weak_trip_mv"

* STEPS PAST THE TRIPS
* 5 mV of overdrive each way. The falling step follows 16 us at 300 mV, which leaves
* the first stage saturated as a long strong 1 does.
let rise_step = (rise_trip_mv + 5) / 1000
let fall_step = (fall_trip_mv - 5) / 1000
alterparam rise_step = $&rise_step
alterparam fall_step = $&fall_step
reset
tran 50n 3.05m uic
meas tran t_data_rise when v(data)=$half rise=1 from=$&rise_step_end
meas tran t_data_fall when v(data)=$half fall=1 from=$&fall_step_end
let delay_us = (t_data_rise - rise_step_end) * 1e6
let fall_delay_us = (t_data_fall - fall_step_end) * 1e6
echo "delay_us = $&delay_us"
echo "fall_delay_us = $&fall_delay_us"
destroy
alterparam rise_step = 40m
alterparam fall_step = 0

* TRIM CODES
* A 0.1 us step moves the trips by under 0.01 mV against 50 ns and keeps the deck
* within its time limit at slow_cold. Under the default trtol, 0.5 us steps stopped
* the sweep at slow_cold and 0.2 us steps at slow_cold_bcs and fast_hot_low.
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $code % 2
  let bit1 = floor($code / 2) % 2
  let bit2 = floor($code / 4)
  alterparam code0 = $&bit0
  alterparam code1 = $&bit1
  alterparam code2 = $&bit2
  reset
  tran 0.1u 2.76m uic
  meas tran t_trip when v(data)=$half rise=1 from=$&ramp_start to=$&ramp_peak
  let trip_mv = 40 * (t_trip - ramp_start) / (ramp_peak - ramp_start)
  echo trip_code{$code}_mv = $&trip_mv
  destroy
end
.endc

.end
