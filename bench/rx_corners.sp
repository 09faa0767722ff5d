Denvo receiver, -44 dBm pattern

.param power_dbm=-44
.include rx_pattern.inc
.include rx_chain.inc

.end
