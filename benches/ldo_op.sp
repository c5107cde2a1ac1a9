* ldo: the operating point of the bias and one regulator at a load, whose node voltages start the
* decks of many instances (from nothing Newton found no operating point with 24 of them at the cold
* corners, while one solves at once)
.include $HEADER
.include $NETLIST
.include $LDO
.param mismatch=0
.param iload=3m
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vbyp byp 0 0
xbias vdd 0 en byp nb pb nr vref bias
Vin vin 0 {vdd}
x_n vin 0 en byp 0 nb vout_n fo_n fo_n ldo_x cmul=1 vos=0
Il vout_n 0 {iload}
.control
set num_threads=1
op
print all
.endc
.end
