Denvo model leaves, amplifier, detector pole, noise and comparator through the series probe

* PROBE STIMULUS
* A slow ramp down and back for the trips, a small step for the delays and a
* large step each way for the output limits, one after the other. out moves
* about 0.35 mV/us on the ramp, so each trip carries the comparator's lag at that
* rate, a few tenths of a millivolt at tt.
.param ramp_start=20u ramp_time=150u ramp_depth=1m
.param step_start=350u step_hold=20u step_depth=0.6m
.param rail_start=400u rail_hold=20u rail_depth=50m edge=20n

.include leaves.inc

* OPERATING POINT GUESSES
.include guesses.inc

* BOARD
* rf sees the generator through the match at baseband, and the pad allowance
rsource rf_board 0 50
lmatch rf_board rf 34.3n
cpad rf 0 100f

* SUPPLY AND PINS
vsupply vdd 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 {vdd}

* PROBE
* The probe sits in series between the detector pair's det and the amplifier's
* det. A negative probe voltage pulls det down, as a carrier does.
vprobe det_amplifier det_detector dc 0 ac 1 pwl(0 0
+ {ramp_start} 0 {ramp_start+ramp_time} {-ramp_depth} {ramp_start+2*ramp_time} 0
+ {step_start} 0 {step_start+edge} {-step_depth}
+ {step_start+step_hold} {-step_depth} {step_start+step_hold+edge} 0
+ {rail_start} 0 {rail_start+edge} {-rail_depth}
+ {rail_start+rail_hold} {-rail_depth} {rail_start+rail_hold+edge} 0
+ {rail_start+2*rail_hold} 0 {rail_start+2*rail_hold+edge} {rail_depth})
vjoint fb out 0

* LONE RPPD
* The detector's filter resistor alone, with a current drive for the noise check
xlone lone 0 0 rppd w=0.5u l=45u
ilone 0 lone dc 0 ac 1

.control
set num_threads=1

* OPERATING POINT
* A failed Newton run falls back to a transient operating point that can leave
* rst high and vref low; the command fails the run when the log shows one.
op
let rst_level = v(rst)
let vref_level = v(vref)
if rst_level gt 0.1 or vref_level lt 0.4 or vref_level gt 0.52
  echo "model_leaves: no valid operating point, rst $&rst_level V, vref $&vref_level V"
  quit 1
end
let rest_mv = 1000 * (v(out) - v(vref))
echo "rest_mv = $&rest_mv"

* SWEEP
ac dec 50 10m 100meg
let amplifier = v(out) / (v(det_amplifier) - v(rep))
let divider = v(det_amplifier) / (v(det_amplifier) - v(det_detector))
let band = v(out) / (v(det_amplifier) - v(det_detector))
set wr_singlescale
set wr_vecnames
wrdata leaves_ac.dat amplifier divider band
destroy all

* NOISE
* KLU breaks .noise, so the sparse solver is chosen here.
option sparse
noise v(out) vprobe dec 50 10m 100meg
setplot noise1
let output_density = onoise_spectrum
wrdata noise.dat output_density
destroy all

* The lone rppd's output and input densities multiply to 4kT if it makes its thermal noise.
noise v(lone) ilone lin 3 1k 10k
setplot noise1
let output = onoise_spectrum
let input = inoise_spectrum
wrdata lone_noise.dat output input
destroy all

* TRANSIENT
* Trap with trtol=1, as in the threshold bench, where gear stalled the bias as data rose.
option method=trap trtol=1
save v(out) v(vref) v(data)
tran 20n 470u
let out = v(out)
let vref = v(vref)
let data = v(data)
wrdata leaves_tran.dat out vref data
.endc

.end
