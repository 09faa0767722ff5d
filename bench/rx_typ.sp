Denvo receiver, -50 dBm pattern at typical

.param power_dbm=-50
.include rx_pattern.inc
.include rx_chain.inc

.control

* INPUT MATCH
ac lin 1 2.45g 2.45g
let load = v(board) / (-i(vreflection))
let reflection = (load - 50) / (load + 50)
let s11_db = db(reflection)
echo "s11_db = $&s11_db"
.endc

.end
