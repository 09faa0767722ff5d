Denvo leaves at rest, the operating point that the other benches start from

.include leaves.inc

* OPERATING POINT GUESSES
.include guesses.inc

* BOARD
rsource rf_board 0 50
lmatch rf_board rf 34.3n
cpad rf 0 100f

* SUPPLY AND PINS
vsupply vdd 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 {vdd}
vjoint_det det_amplifier det_detector 0
vjoint_out fb out 0

.control
op
* Every node voltage, for tools/guesses.tcl
print all > operating_point.txt

let rst_level = v(rst)
let vref_level = v(vref)
if rst_level gt 0.1 or vref_level lt 0.4 or vref_level gt 0.52
  echo "operating_point: no valid operating point, rst $&rst_level V, vref $&vref_level V"
  quit 1
end

* HEADROOM
* The gate current of the input pair leaves inn and inp through the pseudo-resistors,
* so both sit above fb and vref, and the OTA's tail has what is left of vdd.
let pseudo_drop_mv = 1e3 * (v(xamplifier.inp) - v(vref))
let tail_headroom_mv = 1e3 * (v(vdd) - v(xamplifier.tail))
let out_offset_mv = 1e3 * (v(out) - v(vref))
let vref_mv = 1e3 * v(vref)
echo "pseudo_drop_mv = $&pseudo_drop_mv"
echo "tail_headroom_mv = $&tail_headroom_mv"
echo "out_offset_mv = $&out_offset_mv"
echo "vref_mv = $&vref_mv"
.endc

.end
