bias start: ring-leg unit current after en, with the nr bypass closed at en and opened at tbyp
.include $HEADER
.include $NETLIST
.param mismatch=0
.param ten=10n
.param tbyp=320n

* SUPPLY, ENABLE AND BYPASS
* The supply ramps with en low, so the run starts cold. The bypass is closed while the bias is off,
* as the logic holds it in reset. en rises in 500 ps: with 100 ps the ladder's foot, floating at vdd
* until the switch closes, stalls the time step at ss_cold.
Vdd vdd 0 pwl(0 0 1n {vdd})
Ven en_src 0 pwl(0 0 {ten} 0 {ten+500p} {vdd})
Ren en_src en 1k
Vbyp byp_src 0 pwl(0 0 1n {vdd} {ten+tbyp} {vdd} {ten+tbyp+100p} 0)
Rbyp byp_src byp 1k

Xbias vdd 0 en byp nb pb nr bias

* CONSUMER REPLICAS
Vrl rl 0 0.3
Nrl1 rl nr rmid 0 nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ one ring-leg unit
Nrl2 rmid nr 0 0 nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ one ring-leg unit
Cnr nr 0 20f
Vnl nl 0 0.15
Nnl nl nb 0 0 nmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0,15m,1)} $ pump's nb load
Cnb nb 0 10f
Vpl pl 0 {vdd-0.15}
Npl pl pb vdd vdd pmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0,15m,1)} $ pump's pb load
Cpb pb 0 10f

.control
set num_threads=1

* START
tran 20p 460n 0 20p
let unit = -i(vrl) * 1e6
let nb_load = -i(vnl) * 1e6
meas tran unit_end_ua avg unit from=440n to=460n
wrdata start.dat v(nr) v(xbias.nrd) unit nb_load v(en) v(byp)

* SETTLED
* The same sources at their final values, bypass open, give the state the start must reach.
let vdd_final = v(vdd)[length(v(vdd)) - 1]
alter vdd dc = $&vdd_final
alter ven dc = $&vdd_final
alter vbyp dc = 0
op
let unit_settled_ua = -i(vrl) * 1e6
let nb_settled_ua = -i(vnl) * 1e6
let late = (tran1.time gt 10n) * (abs(tran1.unit - unit_settled_ua) gt 0.01 * unit_settled_ua)
let nr_settle_ns = (vecmax(tran1.time * late) - 10n) * 1e9
let late_nb = (tran1.time gt 10n) * (abs(tran1.nb_load - nb_settled_ua) gt 0.01 * nb_settled_ua)
let nb_settle_ns = (vecmax(tran1.time * late_nb) - 10n) * 1e9
let unit_end_pct = (tran1.unit_end_ua / unit_settled_ua - 1) * 100
print unit_settled_ua nb_settled_ua nr_settle_ns nb_settle_ns unit_end_pct
.endc
.end
