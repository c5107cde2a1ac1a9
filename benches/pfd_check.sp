pfd check: pulse widths, overlap and output skew at 250 MHz
.include $HEADER
.include $NETLIST
.param mismatch=0
.csparam supply={vdd}

* SUPPLY
Vdd vdd 0 {vdd}

* REFERENCE AND FEEDBACK EDGES
* Cycles come in pairs with fb - ref of 0 (settling), -100, -30, 0, +30 and +100 ps. The second cycle of
* each pair is measured.
Vref refsrc 0 pwl(0 0
+ 1.000n 0 1.020n {vdd} 3.000n {vdd} 3.020n 0
+ 5.000n 0 5.020n {vdd} 7.000n {vdd} 7.020n 0
+ 9.000n 0 9.020n {vdd} 11.000n {vdd} 11.020n 0
+ 13.000n 0 13.020n {vdd} 15.000n {vdd} 15.020n 0
+ 17.000n 0 17.020n {vdd} 19.000n {vdd} 19.020n 0
+ 21.000n 0 21.020n {vdd} 23.000n {vdd} 23.020n 0
+ 25.000n 0 25.020n {vdd} 27.000n {vdd} 27.020n 0
+ 29.000n 0 29.020n {vdd} 31.000n {vdd} 31.020n 0
+ 33.000n 0 33.020n {vdd} 35.000n {vdd} 35.020n 0
+ 37.000n 0 37.020n {vdd} 39.000n {vdd} 39.020n 0
+ 41.000n 0 41.020n {vdd} 43.000n {vdd} 43.020n 0
+ 45.000n 0 45.020n {vdd} 47.000n {vdd} 47.020n 0)
Vfb fbsrc 0 pwl(0 0
+ 1.000n 0 1.020n {vdd} 3.000n {vdd} 3.020n 0
+ 5.000n 0 5.020n {vdd} 7.000n {vdd} 7.020n 0
+ 8.900n 0 8.920n {vdd} 10.900n {vdd} 10.920n 0
+ 12.900n 0 12.920n {vdd} 14.900n {vdd} 14.920n 0
+ 16.970n 0 16.990n {vdd} 18.970n {vdd} 18.990n 0
+ 20.970n 0 20.990n {vdd} 22.970n {vdd} 22.990n 0
+ 25.000n 0 25.020n {vdd} 27.000n {vdd} 27.020n 0
+ 29.000n 0 29.020n {vdd} 31.000n {vdd} 31.020n 0
+ 33.030n 0 33.050n {vdd} 35.030n {vdd} 35.050n 0
+ 37.030n 0 37.050n {vdd} 39.030n {vdd} 39.050n 0
+ 41.100n 0 41.120n {vdd} 43.100n {vdd} 43.120n 0
+ 45.100n 0 45.120n {vdd} 47.100n {vdd} 47.120n 0)

* INPUT BUFFERS
Nref1 refmid refsrc 0 0 nmos_lvt l=20n nfin=2 delvtrand=0
Nref2 refmid refsrc vdd vdd pmos_lvt l=20n nfin=2 delvtrand=0
Nref3 ref refmid 0 0 nmos_lvt l=20n nfin=2 delvtrand=0
Nref4 ref refmid vdd vdd pmos_lvt l=20n nfin=2 delvtrand=0
Nfb1 fbmid fbsrc 0 0 nmos_lvt l=20n nfin=2 delvtrand=0
Nfb2 fbmid fbsrc vdd vdd pmos_lvt l=20n nfin=2 delvtrand=0
Nfb3 fb fbmid 0 0 nmos_lvt l=20n nfin=2 delvtrand=0
Nfb4 fb fbmid vdd vdd pmos_lvt l=20n nfin=2 delvtrand=0

* DETECTOR
Xpfd vdd 0 ref fb up upb dn dnb pfd

* PUMP SWITCH LOADS
Cup up 0 1f
Cupb upb 0 1f
Cdn dn 0 1f
Cdnb dnb 0 1f
Nlup1 lup up 0 0 nmos_lvt l=20n nfin=4 delvtrand=0
Nlup2 lup up vdd vdd pmos_lvt l=20n nfin=4 delvtrand=0
Nlupb1 lupb upb 0 0 nmos_lvt l=20n nfin=4 delvtrand=0
Nlupb2 lupb upb vdd vdd pmos_lvt l=20n nfin=4 delvtrand=0
Nldn1 ldn dn 0 0 nmos_lvt l=20n nfin=4 delvtrand=0
Nldn2 ldn dn vdd vdd pmos_lvt l=20n nfin=4 delvtrand=0
Nldnb1 ldnb dnb 0 0 nmos_lvt l=20n nfin=4 delvtrand=0
Nldnb2 ldnb dnb vdd vdd pmos_lvt l=20n nfin=4 delvtrand=0

.control
set num_threads=1
let half = supply/2
let full = 0.9*supply
tran 1p 49n 0 0.9p

* PULSE WIDTHS
* Every measure gets a fresh name, so a measure that misses leaves no old value behind and the echo fails.
set labels = ( m100 m30 0 p30 p100 )
let index = 1
foreach cycle 4 6 8 10 12
  set label = $labels[$&index]
  meas tran uprise_$cycle when v(up)=$&half rise=$cycle
  meas tran upfall_$cycle when v(up)=$&half fall=$cycle
  meas tran dnrise_$cycle when v(dn)=$&half rise=$cycle
  meas tran dnfall_$cycle when v(dn)=$&half fall=$cycle
  let upwidth = (upfall_$cycle - uprise_$cycle)*1e12
  let dnwidth = (dnfall_$cycle - dnrise_$cycle)*1e12
  echo up_width_ps_$label = $&upwidth
  echo dn_width_ps_$label = $&dnwidth
  let index = index + 1
end

* OVERLAP AND SKEW AT ZERO ERROR
meas tran upbfall when v(upb)=$&half fall=8
meas tran upbrise when v(upb)=$&half rise=8
meas tran dnbfall when v(dnb)=$&half fall=8
meas tran dnbrise when v(dnb)=$&half rise=8
meas tran uprise90 when v(up)=$&full rise=8
meas tran upfall90 when v(up)=$&full fall=8
meas tran dnrise90 when v(dn)=$&full rise=8
meas tran dnfall90 when v(dn)=$&full fall=8
let overlap = (min(upfall_8, dnfall_8) - max(uprise_8, dnrise_8))*1e12
let fullon = (min(upfall90, dnfall90) - max(uprise90, dnrise90))*1e12
let upskew = max(abs(uprise_8 - upbfall), abs(upfall_8 - upbrise))*1e12
let dnskew = max(abs(dnrise_8 - dnbfall), abs(dnfall_8 - dnbrise))*1e12
let updnrise = (uprise_8 - dnrise_8)*1e12
let updnfall = (upfall_8 - dnfall_8)*1e12
echo overlap_ps = $&overlap
echo full_on_ps = $&fullon
echo up_upb_skew_ps = $&upskew
echo dn_dnb_skew_ps = $&dnskew
echo up_dn_rise_ps = $&updnrise
echo up_dn_fall_ps = $&updnfall
.endc
.end
