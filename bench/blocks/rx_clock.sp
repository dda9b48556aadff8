rx_clock at 1 GHz: delay, duty cycle, skew and tap spacing at every phase code once the loop has locked
.param period=1n
.include bench/blocks/rx_clock.inc
.end
