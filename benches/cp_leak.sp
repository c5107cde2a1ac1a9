cp leak: current into vctrl with the pump off in every up and down state, and with the pump idle
.include $HEADER
.include $NETLIST
.param mismatch=0

* SUPPLY, BIAS AND CONTROLS
* The pump is off but the bias stays on, as during calibration. Code 15 enables every weight.
* The pump has its own supply source, so its supply current can be read.
Vdd vdd 0 {vdd}
Vddcp vddcp 0 {vdd}
Xbias vdd 0 vdd 0 nb pb nr vref bias
Ven en 0 0
Vup up 0 0
Eupb upb 0 vdd up 1
Vdn dn 0 0
Ednb dnb 0 vdd dn 1
Vcode code 0 {vdd}
Xcp vddcp 0 en up upb dn dnb code code code code nb pb vctrl cp
Vctrl vctrl 0 {vdd/2}

* RING-LEG LOAD ON NR
Nrl1 nr nr rmid 0 nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)}
Nrl2 rmid nr 0 0 nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,15m,1)}

.control
set num_threads=1
op
let vsupply = v(vdd)
set vsup = "$&vsupply"
foreach state 0 1 2 3
  let upon = $state - 2 * floor($state / 2)
  let dnon = floor($state / 2)
  let level = upon * $vsup
  alter vup dc = $&level
  let level = dnon * $vsup
  alter vdn dc = $&level
  foreach point 0 1 2
    let level = 0.2 + $point * ($vsup - 0.4) / 2
    alter vctrl dc = $&level
    op
    let off_s{$state}_v{$point}_na = i(vctrl) * 1e9
    let supply_s{$state}_v{$point}_ua = -i(vddcp) * 1e6
    print off_s{$state}_v{$point}_na supply_s{$state}_v{$point}_ua
  end
end

* IDLE
* Enabled with up and dn low, as between pulses in lock.
alter ven dc = $vsup
alter vup dc = 0
alter vdn dc = 0
foreach point 0 1 2
  let level = 0.2 + $point * ($vsup - 0.4) / 2
  alter vctrl dc = $&level
  op
  let idle_v{$point}_na = i(vctrl) * 1e9
  let dump_offset_v{$point}_mv = (v(xcp.dump) - v(vctrl)) * 1e3
  print idle_v{$point}_na dump_offset_v{$point}_mv
end
.endc
.end
