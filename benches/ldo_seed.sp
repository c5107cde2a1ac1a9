* ldo: one fixed seed of the regulator's mismatch (the netlist as written): vout and vin to vout at
* both loads, Cout nominal, one op and one .ac. nb is held at the nominal bias's level: the bias's
* mismatch moves only the tail current, not the offset, and with it drawn the bias found no operating
* point at ss_cold on seeds 2 and 16.
.option seed=1
.include $HEADER
.include $NETLIST
.param mismatch=1
.param iload_lo=1.6m iload_hi=5m nb_level=0.3
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vbyp byp 0 0
Vnb nb 0 {nb_level}
Vin vin 0 dc {vdd} ac 1
x_lo vin 0 en byp 0 nb vout_lo ldo
Il_lo vout_lo 0 {iload_lo}
x_hi vin 0 en byp 0 nb vout_hi ldo
Il_hi vout_hi 0 {iload_hi}
.control
set num_threads=1
op
let seed_vout_lo = v(vout_lo)
let seed_vout_hi = v(vout_hi)
print seed_vout_lo seed_vout_hi
ac dec 20 1k 1g
meas ac seed_gain50_lo find vdb(vout_lo) at=50e6
meas ac seed_gain50_hi find vdb(vout_hi) at=50e6
meas ac seed_gmax_lo max vdb(vout_lo)
meas ac seed_gmax_hi max vdb(vout_hi)
.endc
.end
