bias headroom: drain-source voltage of the nr feed's followers for one seed of the bias's own mismatch
.include $HEADER
.include $NETLIST
.param mismatch=1
.csparam rscale_run={rscale}
.param gmin_first=1
.csparam gmin_first={gmin_first}

* The draws come from the seed in the corner header, so komring/seeds.py and the crossings run this
* deck once a seed. The consumer replicas draw nothing, so only the bias's own devices move.

* SUPPLY AND CONTROLS
* en high and the bypass open, as once the bias has settled.
Vdd vdd 0 {vdd}
Xbias vdd 0 vdd 0 nb pb nr vref bias

* CONSUMER REPLICAS
Vrl rl 0 0.3
Nrl1 rl nr rmid 0 nmos_lvt l=20n nfin=2 $ one ring-leg unit
Nrl2 rmid nr 0 0 nmos_lvt l=20n nfin=2 $ one ring-leg unit
Vddr vddr 0 {vdd}
Ntr vddr vref tb 0 nmos_slvt l=20n nfin=1120 $ tuning pair, reference side, on the ring's supply
Ntb_a tb nr tbm 0 nmos_lvt l=20n nfin=320 $ its tail of 160 units
Ntb_b tbm nr 0 0 nmos_lvt l=20n nfin=320 $ its tail of 160 units
Vnl nl 0 0.15
Nnl nl nb 0 0 nmos_lvt l=20n nfin=16 $ pump's nb load
Vpl pl 0 {vdd-0.15}
Npl pl pb vdd vdd pmos_lvt l=20n nfin=16 $ pump's pb load

.control
set num_threads=1
* Newton from the start failed at a few seeds of a redrawn nr feed at ss_cold (time step too small at
* enb), and gmin stepping alone solved them. A seed that gmin stepping misses is run again with
* gmin_first=0, Newton then ngspice's own stepping.
if gmin_first > 0
  option noopiter
end

* FOLLOWERS
* Nrout (vdd over R share) and Ncf (Vgs over R loop) both drain into the diode node pr.
op
let nrout_vds_mv = (v(xbias.pr) - v(xbias.xr)) * 1e3
let ncf_vds_mv = (v(xbias.pr) - v(xbias.ca)) * 1e3
let leg_unit_ua = -i(vrl) * 1e6
let vref_offset_mv = (v(vref) - v(vdd) / 2) * 1e3
print nrout_vds_mv ncf_vds_mv leg_unit_ua vref_offset_mv

* BIAS ON
* A bias left at its zero-current rest state has pr near vdd and would read as ample headroom, so each
* seed shows whether its leg unit is above half of 0.04 vdd / (8 kOhm x rscale).
let bias_on = -i(vrl) gt 0.5 * 0.04 * v(vdd) / (8k * rscale_run)
print bias_on
.endc
.end
