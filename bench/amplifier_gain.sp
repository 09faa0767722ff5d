Denvo amplifier alone, closed-loop gain from det to out

* SUPPLY AND BIAS
* bbias stands in for the bias block, which sinks a PTAT current from ibias, 50 nA at 27 C.
vsupply vdd 0 {vdd}
bbias ibias 0 i = 50n * (temper + 273.15) / 300.15
vrst rst 0 0
vreference reference 0 0.45
rreference reference vref 100k

* DETECTORS
* Each detector presents about 120 kohm at baseband.
vdet drive_det 0 dc 0.5 ac 1
rdet drive_det det 120k
vrep drive_rep 0 dc 0.5
rrep drive_rep rep 120k

* AMPLIFIER AND ITS LOAD
* The pseudo-resistor wells on fb and vref are the kit diode of the drawn well.
xdut det rep out fb vref rst ibias vdd 0 amplifier
vjoint fb out 0
cload out 0 40f
xwell_fb fb 0 ddnwpsub w=6.93u l=18.3u
xwell_vref vref 0 ddnwpsub w=6.93u l=18.3u

* The tail and the inputs move far with the corner, so the guesses follow vdd
* as in the leaf benches.
.nodeset v(out)=0.45 v(vref)=0.45
+ v(xdut.tail)={0.977-0.9*(vdd-1.08)}
+ v(xdut.inn)={0.587-0.39*(vdd-1.08)} v(xdut.inp)={0.587-0.39*(vdd-1.08)}
+ v(xdut.mirror)={0.648+1.17*(vdd-1.2)}
+ v(xdut.drain_minus)=0.44 v(xdut.drain_plus)=0.44

.control

* OPERATING POINT
op
let out_level = v(out)
if out_level lt 0.35 or out_level gt 0.55
  echo "amplifier_gain: no valid operating point, out $&out_level V"
  quit 1
end
let out_offset_mv = 1e3 * (v(out) - v(vref))
echo "out_offset_mv = $&out_offset_mv"

* GAIN
ac lin 1 10k 10k
let gain_db = db(mag(v(out) / v(det)))
echo "gain_db = $&gain_db"
.endc

.end
