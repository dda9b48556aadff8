rx_clock at 1.25 GHz for the 2.5 Gb/s lane: the same figures as at 1 GHz
.param period=0.8n
.include bench/blocks/rx_clock.inc
.end
