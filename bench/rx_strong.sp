Denvo receiver, the short frame at -20 dBm

.param power_dbm=-20
.include rx_frame.inc
.include rx_chain.inc

.end
