cp mismatch: up against down current at codes 3, 5 and 7 for one seed of the netlist's own mismatch
.include $HEADER
.include $NETLIST
.param mismatch=1

* The draws come from the seed in the corner header, so komring/seeds.py runs this deck once a seed.

* SUPPLY, BIAS AND CONTROLS
* mode 0 holds dn, mode vdd holds up
Vdd vdd 0 {vdd}
Xbias vdd 0 vdd 0 nb pb nr vref bias
Vmode mode 0 0
Eup up 0 mode 0 1
Eupb upb 0 vdd mode 1
Edn dn 0 vdd mode 1
Ednb dnb 0 mode 0 1
* sel 0, 1 and 2 give codes 3, 7 and 5
Vsel sel 0 0
Vd0 d0 0 {vdd}
Bd1 d1 0 v = {vdd} * min(2 - v(sel), 1)
Bd2 d2 0 v = {vdd} * min(v(sel), 1)
Vd3 d3 0 0
Vctrl vctrl 0 {vdd/2}
Xcp vdd 0 vdd up upb dn dnb d0 d1 d2 d3 nb pb vctrl cp

* RING-LEG LOAD ON NR
Nrl1 nr nr rmid 0 nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)}
Nrl2 rmid nr 0 0 nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)}

* FILTER RESISTOR, READ BACK FOR ITS VALUE
Rfilter rf 0 {8k*rscale}

* KLU takes a third of the time of the default solver on the first point of these seeds
.options klu

.control
set num_threads=1
let vsupply = @vdd[dc]
set vsup = "$&vsupply"
set rfilter = "$&@rfilter[resistance]"

* FIGURES
* One sweep holds dn then up at each code, so every point but the first starts from its neighbour.
dc vmode 0 $vsup $vsup vsel 0 2 1
let current = i(vctrl)
foreach code 3 7 5
  let point = 2 * floor(($code - 3) / 4) + 4 * ($code eq 5)
  let idn = -current[point]
  let iup = current[point + 1]
  let c{$code}_mismatch_pct = 100 * (iup - idn) / idn
  let c{$code}_iu_r_over_vdd = (iup + idn) / (2 * ($code + 1)) * $rfilter / $vsup
  print c{$code}_mismatch_pct c{$code}_iu_r_over_vdd
end
.endc
.end
