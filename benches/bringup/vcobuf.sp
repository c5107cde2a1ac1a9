.subckt vcobuf vdd vss tap clkout divclk
Bclk clkout vss V = {vdd}*0.5*(1 + tanh(40*(v(tap,vss)-{vdd/2})))
Bdiv divclk vss V = {vdd}*0.5*(1 + tanh(40*(v(tap,vss)-{vdd/2})))
.ends vcobuf
