Denvo receiver, the pattern at the largest input decoded

.param power_dbm=-40
.include rx_chain.inc

.end
