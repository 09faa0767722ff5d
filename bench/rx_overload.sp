Denvo receiver, the short frame at -10 dBm

.param power_dbm=-10
.include rx_frame.inc
.include rx_chain.inc

.end
