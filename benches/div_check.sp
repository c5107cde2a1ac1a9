div check: divide ratio, fb delay and maximum input frequency of div2 and divn
.include $HEADER
.include $NETLIST
.param mismatch=0
.param mode=6 fin=4g restart=1
.param tin={1/fin} trel={290p} tstop_reset={trel+3*mode*tin+(1-restart)*1u} trestart={tstop_reset+4*tin}
.csparam supply={vdd}

* SUPPLY
Vdd vdd 0 {vdd}

* INPUT CLOCK
* The source starts high so that divclk, and with it every divider clock, is low at the operating point.
Vclk clksrc 0 pulse({vdd} 0 {0.5*tin} {0.125*tin} {0.125*tin} {0.375*tin} {tin})
Nbuf1 divclk clksrc 0 0 nmos_lvt l=20n nfin=3 delvtrand=0
Nbuf2 divclk clksrc vdd vdd pmos_lvt l=20n nfin=3 delvtrand=0

* RESET AND MODE
* rstb is released, pulled low again 1.5 fb periods later and released once more, four input periods on.
Vrstb rstb 0 pwl(0 0 {trel} 0 {trel+20p} {vdd} {tstop_reset} {vdd} {tstop_reset+20p} 0 {trestart} 0 {trestart+20p} {vdd})
Vm0 m0 0 {vdd*(floor(mode/1)-2*floor(mode/2))}
Vm1 m1 0 {vdd*(floor(mode/2)-2*floor(mode/4))}
Vm2 m2 0 {vdd*(floor(mode/4)-2*floor(mode/8))}
Vm3 m3 0 {vdd*(floor(mode/8)-2*floor(mode/16))}

* DIVIDERS
Xdiv2 vdd 0 divclk rstb q div2
Xdivn vdd 0 q rstb m0 m1 m2 m3 fb divn

* DETECTOR INPUT LOAD
* The gates that fb drives in pfd: one rvt pmos fin and three lvt nmos fins.
Nload1 fbload fb 0 0 nmos_lvt l=20n nfin=3 delvtrand=0
Nload2 fbload fb vdd vdd pmos_rvt l=20n nfin=1 delvtrand=0
Cload fb 0 0.3f

.control
set num_threads=1
let half = supply/2

* RATIO, DELAY AND RESTART AT 4 GHZ
* Vectors made before the first tran live in the constant plot and stay visible after each run, so
* everything a run needs is made there first.
let tin = 250p
let trel2 = 0
let tstop = 0
let delays = vector(5)
let sweep = vector(4)
let sweep[0] = 1
let sweep[1] = 1
let index = 0
foreach mode 6 7 8 9 10
  alterparam mode = $mode
  reset
  let trel2 = 290p + (3*$mode + 4)*tin + 10p
  let tstop = trel2 + (12*$mode + 4)*tin + 200p
  tran 1p $&tstop 0 0.9p

  * first fb edge after each release, counted in divn clock edges
  meas tran qfirst1_$mode when v(q)=$&half rise=1
  meas tran fbfirst1_$mode when v(fb)=$&half rise=1
  meas tran qfirst2_$mode when v(q)=$&half rise=1 td=$&trel2
  meas tran fbfirst2_$mode when v(fb)=$&half rise=1 td=$&trel2
  meas tran qpeak_$mode max v(q) from=10p to=280p
  let holdfrom = 290p + 3*$mode*tin + 60p
  let holdto = trel2 - 10p
  meas tran qhold_$mode max v(q) from=$&holdfrom to=$&holdto
  let edges1 = floor((fbfirst1_$mode - qfirst1_$mode)/(2*tin)) + 1
  let edges2 = floor((fbfirst2_$mode - qfirst2_$mode)/(2*tin)) + 1
  let qpeak = qpeak_$mode*1e3
  let qhold = qhold_$mode*1e3

  * delay of the second fb edge from the divn clock edge that launched it
  let launch = edges2 + $mode
  meas tran fbrise_$mode when v(fb)=$&half rise=2 td=$&trel2
  meas tran fbnext_$mode when v(fb)=$&half rise=3 td=$&trel2
  meas tran fbfall_$mode when v(fb)=$&half fall=1 td=fbrise_$mode
  meas tran qlaunch_$mode when v(q)=$&half rise=$&launch td=$&trel2
  let delay = (fbrise_$mode - qlaunch_$mode)*1e12
  let high = (fbfall_$mode - fbrise_$mode)*1e12
  let lowfrom = fbfall_$mode + 30p
  let lowto = fbnext_$mode - 30p
  meas tran fblow_$mode max v(fb) from=$&lowfrom to=$&lowto
  let lowpeak = fblow_$mode*1e3
  let delays[index] = delay

  * edges counted over five fb periods that start between edges
  let start = fbrise_$mode - tin/3
  let stop = start + 10*$mode*tin
  let n = length(time)
  let t = time[1,n-1]
  let inwin = (t gt start) and (t lt stop)
  let hi = v(divclk) gt half
  let clkcount = mean(((hi[1,n-1] gt hi[0,n-2]) and inwin))*(n-1)
  let hi = v(q) gt half
  let qcount = mean(((hi[1,n-1] gt hi[0,n-2]) and inwin))*(n-1)
  let hi = v(fb) gt half
  let fbcount = mean(((hi[1,n-1] gt hi[0,n-2]) and inwin))*(n-1)
  let ratio = floor(clkcount/fbcount*1000 + 0.5)/1000
  let div2ratio = floor(clkcount/qcount*1000 + 0.5)/1000
  echo ratio_m$mode = $&ratio
  echo div2_ratio_m$mode = $&div2ratio
  echo fb_periods_m$mode = $&fbcount
  echo fb_delay_ps_m$mode = $&delay
  echo fb_high_ps_m$mode = $&high
  echo fb_low_peak_mv_m$mode = $&lowpeak
  echo first_fb_clk_edges_m$mode = $&edges1
  echo restart_fb_clk_edges_m$mode = $&edges2
  echo q_peak_in_reset_mv_m$mode = $&qpeak
  echo q_peak_in_second_reset_mv_m$mode = $&qhold
  let index = index + 1
end
let spread = vecmax(delays) - vecmin(delays)
echo fb_delay_spread_ps = $&spread

* MAXIMUM INPUT FREQUENCY
* M = 7 runs the longest feedback path. A frequency counts only if every lower one in the list also divided.
alterparam mode = 7
alterparam restart = 0
foreach fin 2e9 7e9 8e9 10e9 12e9 14e9 16e9 18e9 20e9
  alterparam fin = $fin
  reset
  let tin = 1/$fin
  let tstop = 510p + 54*tin
  tran 1p $&tstop 0 0.9p
  let ghz = $fin/1e9
  let start = 410p + 12*tin
  let stop = start + 42*tin
  let n = length(time)
  let t = time[1,n-1]
  let inwin = (t gt start) and (t lt stop)
  let hi = v(divclk) gt half
  let clkcount = mean(((hi[1,n-1] gt hi[0,n-2]) and inwin))*(n-1)
  let hi = v(q) gt half
  let qcount = mean(((hi[1,n-1] gt hi[0,n-2]) and inwin))*(n-1)
  let hi = v(fb) gt half
  let fbcount = mean(((hi[1,n-1] gt hi[0,n-2]) and inwin))*(n-1)
  let sweep[0] = sweep[0]*(abs(clkcount - 42) lt 0.5)*(abs(qcount - 21) lt 0.5)
  let sweep[1] = sweep[1]*(abs(clkcount - 42) lt 0.5)*(abs(fbcount - 3) lt 0.5)
  let sweep[2] = sweep[2] + sweep[0]*(ghz - sweep[2])
  let sweep[3] = sweep[3] + sweep[1]*(ghz - sweep[3])
  echo q_edges_of_42_ghz$&ghz = $&qcount
  echo fb_edges_of_42_ghz$&ghz = $&fbcount
end
let fmaxdiv2 = sweep[2]
let fmaxchain = sweep[3]
echo div2_fmax_ghz = $&fmaxdiv2
echo divider_fmax_ghz = $&fmaxchain
.endc
.end
