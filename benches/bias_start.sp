bias start: ring-leg unit, nr and vref after en from a cold supply, two supply ramps and two en edges
.include $HEADER
.include $NETLIST
.param mismatch=0
.param tramp=1n tedge=100p tbyp=256n tstep=20p
.csparam tstep={tstep}
.param ten={tramp+20n}

* SUPPLY, ENABLE AND BYPASS
* The supply ramps with en low and the bypass closed, as the logic holds them in reset, and en rises
* 20 ns after the supply is up. The bypass opens tbyp after en starts to rise, as komring_seq raises
* bias_en on the first reference edge out of reset and drops nr_bypass 64 cycles (256 ns) later.
* The runs below take a 1 ns and a 1 us supply ramp, each with a 100 ps and a 10 ns en edge. 1 ns is
* faster than the supply can rise behind its own decoupling, so the nodes held only by off devices
* are kicked as hard as they can be. 1 us is slow against every coupling into those nodes, so it
* stands for any slower ramp. 100 ps is the flop that drives bias_en, as fast as the kit models take
* it (shorter edges stall the time step), and 10 ns is a slow driver on a long route.
* en and byp come straight from their sources, which stand for the flops. Through 1 kOhm, Newton
* failed at en on the 100 ps edge at ss_cold unless the step was held at 5 ps. With the step held at
* 20 ps, and at 10 ps too, it still fails at enb at one corner or another, so the crossings run the
* deck again at 5 ps after a failure.
Vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Ven en 0 dc {vdd} pwl(0 0 {ten} 0 {ten+tedge} {vdd})
Vbyp byp 0 dc 0 pwl(0 0 {tramp} {vdd} {ten+tbyp} {vdd} {ten+tbyp+100p} 0)

Xbias vdd 0 en byp nb pb nr vref bias

* CONSUMER REPLICAS
Vrl rl 0 0.3
Nrl1 rl nr rmid 0 nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ one ring-leg unit
Nrl2 rmid nr 0 0 nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)} $ one ring-leg unit
Cnr nr 0 20f
Vddr vddr 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Ntr vddr vref tb 0 nmos_slvt l=20n nfin=1120 delvtrand={mismatch*agauss(0,15m,1)} $ tuning pair, reference side, on the ring's supply
Ntb_a tb nr tbm 0 nmos_lvt l=20n nfin=320 delvtrand={mismatch*agauss(0,15m,1)/sqrt(160)} $ its tail of 160 units
Ntb_b tbm nr 0 0 nmos_lvt l=20n nfin=320 delvtrand={mismatch*agauss(0,15m,1)/sqrt(160)} $ its tail of 160 units
Cvref vref 0 {0.15f*wire}
Vnl nl 0 0.15
Nnl nl nb 0 0 nmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0,15m,1)} $ pump's nb load
Cnb nb 0 10f
Vpl pl 0 {vdd-0.15}
Npl pl pb vdd vdd pmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0,15m,1)} $ pump's pb load
Cpb pb 0 10f

.control
set num_threads=1

* SETTLED
* The operating point takes the sources' dc values, so it is the state the starts must reach.
op
let unit_settled_ua = -i(vrl) * 1e6
let nb_settled_ua = -i(vnl) * 1e6
let nr_settled = v(nr)
let vref_settled = v(vref)
print unit_settled_ua nb_settled_ua nr_settled vref_settled

* STARTS
* Each figure is the time from the start of the en edge to the last sample outside its band: the
* leg unit and the nb load within 1%, nr and vref within 1 mV. A start that never settles reads the
* run's 460 ns.
foreach ramp 1n 1u
  foreach edge 100p 10n
    alterparam tramp=$ramp
    alterparam tedge=$edge
    reset
    let run_end = $ramp + 480n
    tran $&tstep $&run_end 0 $&tstep
    let start = $ramp + 20n
    let read_from = $ramp + 460n
    let read_to = $ramp + 480n
    let unit = -i(vrl) * 1e6
    let nb_load = -i(vnl) * 1e6
    let late_unit = (time gt start) * (abs(unit - op1.unit_settled_ua) gt 0.01 * op1.unit_settled_ua)
    let late_nb = (time gt start) * (abs(nb_load - op1.nb_settled_ua) gt 0.01 * op1.nb_settled_ua)
    let late_nr = (time gt start) * (abs(v(nr) - op1.nr_settled) gt 1m)
    let late_vref = (time gt start) * (abs(v(vref) - op1.vref_settled) gt 1m)
    let unit_settle_ns_ramp{$ramp}_edge{$edge} = (vecmax(time * late_unit) - start) * 1e9
    let nb_settle_ns_ramp{$ramp}_edge{$edge} = (vecmax(time * late_nb) - start) * 1e9
    let nr_settle_ns_ramp{$ramp}_edge{$edge} = (vecmax(time * late_nr) - start) * 1e9
    let vref_settle_ns_ramp{$ramp}_edge{$edge} = (vecmax(time * late_vref) - start) * 1e9
    meas tran vref_end avg v(vref) from=$&read_from to=$&read_to
    let vref_end_mv_ramp{$ramp}_edge{$edge} = (vref_end - op1.vref_settled) * 1e3
    print unit_settle_ns_ramp{$ramp}_edge{$edge} nb_settle_ns_ramp{$ramp}_edge{$edge}
    print nr_settle_ns_ramp{$ramp}_edge{$edge} vref_settle_ns_ramp{$ramp}_edge{$edge}
    print vref_end_mv_ramp{$ramp}_edge{$edge}
    wrdata start_ramp{$ramp}_edge{$edge}.dat unit v(nr) v(vref) nb_load v(en) v(byp) v(vdd)
  end
end
.endc
.end
