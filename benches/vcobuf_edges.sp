komring vcobuf edge count with 10 mV 50 MHz ripple on the ring supply
.include $HEADER
.include $NETLIST
.param mismatch=0

* BIAS
.param iu={3.5u*(vdd/0.7)/rscale}
Iref vdd nr {4*iu}
Nr1a nr nr r1 0 nmos_lvt l=20n nfin=2
Nr1b r1 nr 0 0 nmos_lvt l=20n nfin=2
Nr2a nr nr r2 0 nmos_lvt l=20n nfin=2
Nr2b r2 nr 0 0 nmos_lvt l=20n nfin=2
Nr3a nr nr r3 0 nmos_lvt l=20n nfin=2
Nr3b r3 nr 0 0 nmos_lvt l=20n nfin=2
Nr4a nr nr r4 0 nmos_lvt l=20n nfin=2
Nr4b r4 nr 0 0 nmos_lvt l=20n nfin=2
* No bias here, so a source holds the tuning pair's reference at vdd/2.
Vvref vref 0 pwl(0 0 300p {vdd/2})

* SUPPLIES AND CONTROLS
* Supplies ramp from zero because the operating point with the ring held does not converge at full supply.
* en waits 8 ns for the foot to charge the rail capacitor.
Vdd vdd 0 pwl(0 0 300p {vdd})
Vr vddr ripple pwl(0 0 300p {vdd})
Vripple ripple 0 sin(0 10m 50meg)
Ven en 0 pwl(0 0 8n 0 8.02n {vdd})
Vlow vlow 0 0.2
Vhigh vhigh 0 {vdd-0.2}

* BAND 0 AT THE BOTTOM OF THE WINDOW
Xvcolow vddr 0 en nr vref vlow 0 0 0 0 taplow vco
Xbuflow vdd 0 taplow clklow divlow vcobuf
Cspinelow clklow 0 50f
Cdivlow divlow 0 1.5f
Cwtaplow taplow 0 {0.15f*wire}
Cwdivlow divlow 0 {0.15f*wire}
Ndlow1 dinlow divlow vdd vdd pmos_lvt l=20n nfin=2
Ndlow2 dinlow divlow 0 0 nmos_lvt l=20n nfin=2

* BAND 15 AT THE TOP OF THE WINDOW
Xvcohigh vddr 0 en nr vref vhigh vdd vdd vdd vdd taphigh vco
Xbufhigh vdd 0 taphigh clkhigh divhigh vcobuf
Cspinehigh clkhigh 0 50f
Cdivhigh divhigh 0 1.5f
Cwtaphigh taphigh 0 {0.15f*wire}
Cwdivhigh divhigh 0 {0.15f*wire}
Ndhigh1 dinhigh divhigh vdd vdd pmos_lvt l=20n nfin=2
Ndhigh2 dinhigh divhigh 0 0 nmos_lvt l=20n nfin=2

.control
set num_threads=1
save v(taplow) v(xvcolow.ring1) v(divlow) v(clklow) v(taphigh) v(xvcohigh.ring1) v(divhigh) v(clkhigh) v(vdd)
tran 1p 114n 0 1p
meas tran vsup find v(vdd) at=2n
let vh = vsup/2
let n = length(time)
let n1 = n - 1
let n2 = n - 2
let tm = time[1,$&n1]

* EDGE COUNTS
* Counts start 5 ns after en and run for 100 ns. The divclk and clkout windows are shifted by their
* delay behind tap, so an edge near a window limit is counted in both or in neither.

* BAND 0 LOW
meas tran ttap when v(taplow)=v(xvcolow.ring1) rise=1 td=13.02n
meas tran tdiv when v(divlow)=$&vh rise=1 td=$&ttap
meas tran tclk when v(clklow)=$&vh rise=1 td=$&ttap
meas tran tfirst when v(divlow)=$&vh rise=1 td=8.02n
let tstart = ttap - 10p
let tstop = tstart + 100n
let ddiv = tdiv - ttap
let dclk = tclk - ttap
let high = (v(taplow) - v(xvcolow.ring1)) gt 0
let up = (high[1,$&n1] - high[0,$&n2]) gt 0.5
let inside = up*(tm gt tstart)*(tm lt tstop)
let tapcount = mean(inside)*length(inside)
let high = v(divlow) gt vh
let up = (high[1,$&n1] - high[0,$&n2]) gt 0.5
let inside = up*(tm gt (tstart + ddiv))*(tm lt (tstop + ddiv))
let divcount = mean(inside)*length(inside)
let high = v(clklow) gt vh
let up = (high[1,$&n1] - high[0,$&n2]) gt 0.5
let inside = up*(tm gt (tstart + dclk))*(tm lt (tstop + dclk))
let clkcount = mean(inside)*length(inside)
let lost = tapcount - divcount
let lostclk = tapcount - clkcount
let startns = (tfirst - 8.02n)*1e9
echo "band0_low_tap_edges = $&tapcount"
echo "band0_low_div_edges = $&divcount"
echo "band0_low_clk_edges = $&clkcount"
echo "band0_low_lost_edges = $&lost"
echo "band0_low_lost_clk_edges = $&lostclk"
echo "band0_low_first_div_edge_ns = $&startns"

* BAND 15 HIGH
meas tran ttap when v(taphigh)=v(xvcohigh.ring1) rise=1 td=13.02n
meas tran tdiv when v(divhigh)=$&vh rise=1 td=$&ttap
meas tran tclk when v(clkhigh)=$&vh rise=1 td=$&ttap
meas tran tfirst when v(divhigh)=$&vh rise=1 td=8.02n
let tstart = ttap - 10p
let tstop = tstart + 100n
let ddiv = tdiv - ttap
let dclk = tclk - ttap
let high = (v(taphigh) - v(xvcohigh.ring1)) gt 0
let up = (high[1,$&n1] - high[0,$&n2]) gt 0.5
let inside = up*(tm gt tstart)*(tm lt tstop)
let tapcount = mean(inside)*length(inside)
let high = v(divhigh) gt vh
let up = (high[1,$&n1] - high[0,$&n2]) gt 0.5
let inside = up*(tm gt (tstart + ddiv))*(tm lt (tstop + ddiv))
let divcount = mean(inside)*length(inside)
let high = v(clkhigh) gt vh
let up = (high[1,$&n1] - high[0,$&n2]) gt 0.5
let inside = up*(tm gt (tstart + dclk))*(tm lt (tstop + dclk))
let clkcount = mean(inside)*length(inside)
let lost = tapcount - divcount
let lostclk = tapcount - clkcount
let startns = (tfirst - 8.02n)*1e9
echo "band15_high_tap_edges = $&tapcount"
echo "band15_high_div_edges = $&divcount"
echo "band15_high_clk_edges = $&clkcount"
echo "band15_high_lost_edges = $&lost"
echo "band15_high_lost_clk_edges = $&lostclk"
echo "band15_high_first_div_edge_ns = $&startns"
.endc
.end
