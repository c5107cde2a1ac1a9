bias check: Iu R / vdd, bank currents, off-state supply current and start-up after en
.include $HEADER
.include $NETLIST
.param mismatch=0
.param ten=20n

* SUPPLY AND ENABLE
Vdd vdd 0 {vdd}
Ven en_src 0 dc 0 pwl(0 0 {ten} 0 {ten+20p} {vdd})
Ren en_src en 1k

Xbias vdd 0 en nb pb nr bias

* FILTER RESISTOR, READ BACK FOR ITS VALUE
Rfilter rf 0 {8k*rscale}

* CONSUMER REPLICAS
* One device of each kind stands for the consumers' DC, and a capacitor for the rest of their gates.
Vpl pl 0 {vdd-0.15}
Npl pl pb vdd vdd pmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0,15m,1)}
Cpb pb 0 10f
Vnl nl 0 0.15
Nnl nl nb 0 0 nmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0,15m,1)}
Cnb nb 0 10f
Vrl rl 0 0.3
Nrl1 rl nr rmid 0 nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)}
Nrl2 rmid nr 0 0 nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)}
Cnr nr 0 20f

.control
set num_threads=1

* START-UP
* The step is held at 5 ps: with 100 ps steps the en edge stalls the kit models at some corners.
save all @n.xbias.nfn_casc[ids]
tran 5p 80n 0 5p
let inb = -@n.xbias.nfn_casc[ids]
let inb_end = inb[length(inb) - 1]
let late = (time gt 20n) * (abs(inb - inb_end) gt 0.01 * inb_end)
let startup_ns = (vecmax(time * late) - 20n) * 1e9
print startup_ns

* OFF
alter ven dc = 0
op
let vsupply = v(vdd)
let off_supply_na = -i(vdd) * 1e9
let nb_off_mv = v(nb) * 1e3
let pb_off_mv = (vsupply - v(pb)) * 1e3
let nr_off_mv = v(nr) * 1e3
print off_supply_na nb_off_mv pb_off_mv nr_off_mv

* ON
* The sum over the bank devices is the bank current itself, apart from gate leakage.
alter ven dc = $&vsupply
op
let pb_bank = 0
let nb_bank = 0
let index = 0
while index lt 16
  let pb_bank = pb_bank - @n.xbias.npb{$&index}[ids]
  let nb_bank = nb_bank + @n.xbias.nnb{$&index}[ids]
  let index = index + 1
end
let nr_bank = @n.xbias.nnr0a[ids] + @n.xbias.nnr1a[ids] + @n.xbias.nnr2a[ids] + @n.xbias.nnr3a[ids]
let iu_r_over_vdd = nb_bank * @rfilter[resistance] / v(vdd)
let pb_bank_ua = pb_bank * 1e6
let nb_bank_ua = nb_bank * 1e6
let nr_bank_ua = nr_bank * 1e6
let pb_load_ua = i(vpl) * 1e6
let nb_load_ua = -i(vnl) * 1e6
let nr_load_ua = -i(vrl) * 1e6
let supply_ua = -i(vdd) * 1e6
print iu_r_over_vdd pb_bank_ua nb_bank_ua nr_bank_ua pb_load_ua nb_load_ua nr_load_ua supply_ua
.endc
.end
