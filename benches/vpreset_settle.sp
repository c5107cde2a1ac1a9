vpreset settling from the opposite tap, and tap voltages as fractions of vdd
.include $HEADER
.include $NETLIST
.param mismatch=0
.param trise=20p

* SUPPLY
Vdd vdd 0 {vdd}

* HOLD DRIVERS
* lo until 200 ns, hi until 1200 ns, lo until 2200 ns, mid until 2700 ns, then released. Each
* hold comes from a four-fin inverter fed with the inverse pattern.
Vlo lo_src 0 pwl(0 0 200n 0 {200n+trise} {vdd} 1200n {vdd} {1200n+trise} 0 2200n 0 {2200n+trise} {vdd})
Vmid mid_src 0 pwl(0 {vdd} 2200n {vdd} {2200n+trise} 0 2700n 0 {2700n+trise} {vdd})
Vhi hi_src 0 pwl(0 {vdd} 200n {vdd} {200n+trise} 0 1200n 0 {1200n+trise} {vdd})
.subckt driver in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=4 delvtrand=0
Nn out in vss vss nmos_lvt l=20n nfin=4 delvtrand=0
.ends driver
Xlo lo_src hold_lo vdd 0 driver
Xmid mid_src hold_mid vdd 0 driver
Xhi hi_src hold_hi vdd 0 driver

* STEP GRID
* Breakpoints every 5 ps for 300 ps after each hold edge. Left to itself the step grows across the
* switching and the solver gives up with a timestep too small, mostly at the cold corners.
.subckt grid delay=0
Vgrid tick 0 pwl(
+ 0p 0 5p 1 10p 0 15p 1 20p 0 25p 1 30p 0 35p 1 40p 0 45p 1
+ 50p 0 55p 1 60p 0 65p 1 70p 0 75p 1 80p 0 85p 1 90p 0 95p 1
+ 100p 0 105p 1 110p 0 115p 1 120p 0 125p 1 130p 0 135p 1 140p 0 145p 1
+ 150p 0 155p 1 160p 0 165p 1 170p 0 175p 1 180p 0 185p 1 190p 0 195p 1
+ 200p 0 205p 1 210p 0 215p 1 220p 0 225p 1 230p 0 235p 1 240p 0 245p 1
+ 250p 0 255p 1 260p 0 265p 1 270p 0 275p 1 280p 0 285p 1 290p 0 295p 1
+ 300p 0
+ ) td={delay}
Rgrid tick 0 1k
.ends grid
Xgrid_lo_hi grid delay=200n
Xgrid_hi_lo grid delay=1200n
Xgrid_mid grid delay=2200n
Xgrid_release grid delay=2700n

* LOOP FILTER
Rf vctrl vc1 {8k*rscale}
C1 vc1 0 {18p*cscale}
C2 vctrl 0 {18p*cscale/29}

Xpreset vdd 0 hold_lo hold_mid hold_hi vctrl vc1 vpreset

.control
set num_threads=1
tran 0.1n 2800n 0 0.2n

* FINAL VALUES
meas tran v_hi find v(vc1) at=1199n
meas tran v_lo find v(vc1) at=2199n
meas tran v_mid find v(vc1) at=2699n
meas tran bus_hi find v(xpreset.bus) at=1199n
meas tran i_held find i(vdd) at=1100n
meas tran v_released find v(vc1) at=2799n
let vsupply = v(vdd)[0]

* SETTLING TO 1 MV
let late_lo_hi = (time gt 200n) * (time lt 1200n) * (abs(v(vc1) - v_hi) gt 1m)
let late_hi_lo = (time gt 1200n) * (time lt 2200n) * (abs(v(vc1) - v_lo) gt 1m)
let settle_lo_hi_ns = (vecmax(time * late_lo_hi) - 200n) * 1e9
let settle_hi_lo_ns = (vecmax(time * late_hi_lo) - 1200n) * 1e9

let step_mv = (v_hi - v_lo) * 1e3
let tap_lo = v_lo / vsupply
let tap_mid = v_mid / vsupply
let tap_hi = v_hi / vsupply
let vc1_minus_bus_uv = (v_hi - bus_hi) * 1e6
let held_supply_ua = -i_held * 1e6
let release_kick_uv = (v_released - v_mid) * 1e6
print settle_lo_hi_ns settle_hi_lo_ns step_mv tap_lo tap_mid tap_hi vc1_minus_bus_uv held_supply_ua release_kick_uv
.endc
.end
