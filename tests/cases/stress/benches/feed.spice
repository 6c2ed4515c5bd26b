vsup vdd 0 {vdd}
xdut vdd 0 din out top
rfeed out 0 100
