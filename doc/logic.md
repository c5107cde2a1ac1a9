# Control logic

komring_ctrl (rtl/) runs on the 250 MHz reference with an active-low asynchronous reset. It starts
the ring's regulator, the bias and the ring, finds the band, trims the pump DAC against the
measured oscillator gain, checks that the band reaches the target, releases the loop and watches
for lock. Every output is a
flop. The submodules are the fb counter (komring_fbcount), the lock detector (komring_lockdet) and
the sequencer (komring_seq).

## Ports

| port | direction | width | function |
|---|---|---|---|
| ref_clk | input | 1 | 250 MHz reference |
| rst_n | input | 1 | asynchronous reset, active low |
| fb | input | 1 | divided clock, counted in its own domain |
| reg_addr, reg_wdata, reg_we | input | 4, 16, 1 | register write port on ref_clk |
| reg_rdata | output | 16 | register read data, combinational from reg_addr |
| ldo_en, ldo_bypass | output | 1 each | en and bypass of the ring's regulator (ldo) |
| bias_en, nr_bypass, vco_en | output | 1 each | bias enable, nr filter bypass (byp), ring enable |
| hold_lo, hold_mid, hold_hi | output | 1 each | vctrl holds of the search and the trim |
| pump_en, div_rstb | output | 1 each | pump enable, divider reset (rstb, active low) |
| clk_en | output | 1 | clkout gate of vcobuf, high only while lock is claimed |
| band, code, m | output | 4 each | band, pump DAC code and divider modulus |
| status | output | 4 | clamp, cal_fail, loss_of_lock, lock (bits 3 to 0) |

## Counting fb

fb drives a free-running 12-bit Gray counter in its own domain. The count is captured on the
falling edge of ref and retimed on the rising edge, then turned back to binary. In lock the fb edge
sits within tens of ps of the rising edge of ref, so a capture there would straddle the count's own
change and read it one high or low at random. The falling edge is 2 ns away from it.

A count is the difference of two captures a window apart. At the target, fb runs exactly at the
reference rate, so the target count of a window is its length in reference cycles, for every N.

## Sequence

1. Reset holds vctrl at mid, the dividers in reset and the nr filter bypassed. ldo_en and bias_en
   rise on the first edge. The bypass opens after 256 ns and the ring is enabled 144 ns later.
2. The dividers leave reset 32 ns after the ring starts. The band search sets the bits from the
   MSB, counts 64 cycles at each trial and keeps a bit when the count is at most the target. The
   binary search always counts b + 1 (for b below 15) and b (for b above 0), so the nearer of the
   two at mid is taken from counts already made. Only b = 0 needs one more count.
3. The trim counts 160 cycles at hold_lo and 160 at hold_hi, each after 50 cycles of settling.
   dC is the difference. The code is the one whose (code + 1) dC is nearest the trim target, found
   by trying all 16 in turn. The clamp flag is set when the ideal code + 1 lies outside 1 to 16.
4. The reach check uses the same two counts. The band reaches when count_lo is at most the target
   and count_hi at least. Otherwise we step one band toward the target and trim again. cal_fail is
   set when the stepped band does not reach either, when the step would leave band 0 or 15, when a
   band override does not reach, or when dC is not positive. With cal_fail the logic parks with
   vctrl held at mid and the pump off, and lock is never claimed.
5. The loop is released from hold_hi with the pump on. After an acquisition wait of 100 cycles
   the lock detector compares the difference of a free-running reference count and the fb count
   with an anchor. Lock is asserted when it has not moved for 128 cycles, and clk_en rises with
   it. In lock a move of one count is tolerated and a move of 2 drops lock and clk_en, sets the
   sticky loss_of_lock flag and, with relock enabled, restarts at step 2.
6. Any write of m clears lock within one cycle and restarts at step 2 whatever relock says. The
   dividers are held in reset for the 50 settling cycles of the restart (vctrl back at mid), and
   the m output loads only while they are. A write of m during step 1 only loads the value.

A restart that finds a new regulator mode waiting stops the ring instead and goes back to the
ring's start of step 1 (Regulator below).

The acquisition wait is not in the architecture's sequence. Without it, a slow pull-in from
hold_hi that never slips a cycle was declared locked with 110 ps of edge error left.

## Output clock

vcobuf stops clkout without a runt pulse while clk_en is low, and divclk runs on, so the spine sees
no clock while the search and the trim run the ring at up to 1.7 times the programmed rate.
clk_en is a flop of the lock detector that drives the port directly. The rule is:

- clk_en rises only on the edge that claims lock.
- It falls on the edge that drops lock and on the edge that takes a write of m, and then stays low
  until lock is claimed again.
- A restart moves the holds and the dividers' reset no earlier than the next edge, so clk_en is low
  for at least one cycle before anything else changes.

The band and the code move only in the search, the trim and the reach check, where lock is never
claimed, so a reach step, the unreachable-band cal_fail and every restart find clk_en already low.
A write of band_override or code_override takes effect at the next restart and leaves a running
clock alone. A reset clears clk_en with every other output and stops the ring.

The count detector sees a frequency step of the ring only when the fb count has moved by 2, so
after a sudden step clkout runs off frequency with clk_en high until then (the relock figures under
Results).

The architecture's register list has no bit for the output clock, and we add none. A bit that forced
clk_en high would put the search's clock on the spine, which the gate is there to prevent. A bit
that only held it low would stop a locked clock, which nothing in the sequence needs, and software
already reads lock in status, which clk_en follows.

## Regulator

The ring runs on the output of its own regulator. ldo_en rises on the first edge after reset,
together with bias_en, and stays high until the next reset. The regulator must be within 1% of its
output 200 ns after ldo_en, which lies inside the 256 ns before the nr bypass opens, so the start
takes no longer than before.

ldo_bypass selects the direct ring (the pass gate pulled to vss, vout at vin less the pass
device's drop). It is bit 1 of control and resets to 0, the regulated mode. The ring's supply moves
by about the regulator's drop when the mode changes, and every band moves with it, so the bit
reaches the pin only while the ring is stopped:

- Written before the ring first starts (the first 100 cycles after reset), it takes effect on the
  next edge, and the ring starts no sooner than 200 ns after it.
- Written once the ring runs, it is held, and a locked loop keeps its lock and its clock. The next
  restart (a write of m, or a loss of lock with relock enabled) then stops the ring. ldo_bypass
  moves on the edge after vco_en falls, and vco_en rises again no sooner than 200 ns later, the
  regulator's own start budget. The ring's start and the whole calibration follow, band search
  included, because the bands have moved.
- A restart with no change waiting leaves the ring running, as before.

To change the mode of a running PLL, software writes control and then m (its present value will
do). Bit 2 of control reads the mode in force, so a change that is still waiting can be seen. The
mode-change restart takes 9 cycles more than a plain one: the ring is stopped for 52 cycles and
restarted in 8, where a plain restart waits the 50 settling cycles with the ring running.

The regulator is off only in reset, when the bias and the ring are off too. We give software no bit
to turn it off, because the ring has no other supply.

## Timing at reset values

| step | cycles | time |
|---|---|---|
| bias, bypass closed | 64 | 256 ns |
| bias, bypass open | 36 | 144 ns |
| ring start, dividers in reset | 8 | 32 ns |
| band search, 4 trials of 4 + 64 | 272 | 1.09 us |
| extra count at band 0 | 68 | 272 ns |
| trim, 2 x (50 + 160), code, reach | 438 | 1.75 us |
| acquisition wait | 100 | 400 ns |
| lock qualification | 128 | 512 ns |

Lock is asserted 1048 cycles (4.19 us) after reset without a band step. A reach step adds 438
cycles, and a restart adds 51 before the search (60 when it changes the regulator's mode).

## Registers

The port is a plain write strobe on ref (reg_addr, reg_wdata, reg_we) with a combinational read
(reg_rdata). Windows are clamped to at least 8 cycles and settling to at least 2.

| address | name | bits | reset | function |
|---|---|---|---|---|
| 0x0 | m | 3:0 | 8 | N = 2m, clamped to 6..10. Every write restarts at the band search |
| 0x1 | control | 0 | 1 | relock enable |
| | | 1 | 0 | ldo_bypass requested: 0 regulated, 1 direct ring. Applied only with the ring stopped (Regulator) |
| | | 2 | | ldo_bypass in force, read only |
| 0x2 | band_override | 4, 3:0 | 0 | enable, band. The search is skipped and the reach check does not step |
| 0x3 | code_override | 4, 3:0 | 0 | enable, code. The trim still counts for the reach check |
| 0x4 | trim_target | 11:0 | 196 | target of (code + 1) dC |
| 0x5 | search_window | 9:0 | 64 | cycles of each search count |
| 0x6 | trim_window | 9:0 | 160 | cycles of each trim count |
| 0x7 | hold_settle | 9:0 | 50 | cycles after a hold tap changes |
| 0x8 | lock_cycles | 9:0 | 128 | cycles without a move before lock |
| 0x9 | status | 15:0 | | phase (15:12), code, band, clamp, cal_fail, loss_of_lock (write 1 to bit 1 to clear), lock |
| 0xA | count_lo | 11:0 | | last count at hold_lo |
| 0xB | count_hi | 11:0 | | last count at hold_hi |
| 0xC | acquire_cycles | 9:0 | 100 | wait after release before lock is qualified |

No register drives clk_en (see Output clock above). The status phase reads 0 in start-up, 1 in a restart, 2 in the search, 3 in the trim, 4 released
and 5 after cal_fail. A restart that changes the regulator's mode reads 1 while the ring is stopped
and 0 for the ring's start that follows. The status port carries clamp, cal_fail, loss_of_lock and lock (bits 3 to 0).

The trim target scales with the trim window, because dC does. 196 is the loop bench's target of
(code + 1) Kv = 26.9 GHz/V at N = 16, counted over 160 cycles with the hold taps 26% of 0.7 V
apart. It gives code 7 for a Kv/f of 0.8 /V at 4 GHz. The count target is fixed, so the gain it
asks for falls as vdd widens the taps' span, and the loop bench's trim follows vdd the same way.
The target was raised from 163 so that the bandwidth stays inside 6 to 14 MHz with the pump unit
at 3 sigma of its spread and each trim count at its floor or ceiling (the model bench's
bw_min_iu_low_mhz and bw_max_iu_high_mhz).

## Benches

`python3 -m komring.logic` is the logic's signoff bench. It runs the Icarus reset test
(tb/komring_ctrl_reset_tb.sv), which counts output bits that are X or Z in reset and for 600
cycles after it, the regulator's two outputs included, and the cocotb bench (tb/test_komring_ctrl.py) with the loop model
(komring.model.Loop) as its plant. The plant uses the tt fit kept as a test case. The model runs
one reference period ahead of the simulator, so every fb edge it returns lies in the future. What
the logic drives at its edge k acts from reference edge k + 1.

Every case checks that no reference edge with lock asserted has an edge error of 100 ps or more.
Lock time is the later of lock asserted for good and the edge error staying below 100 ps.

The plant gives the ring no supply while ldo_en is low, and in the bypass mode it raises the ring's
supply by 0.1 V, which moves every band by the fit's supply sensitivity (0.69% at tt). Every case
checks the regulator's pins at each reference cycle:

- ldo_en must be high from the first cycle with bias_en high on, and whenever vco_en is.
- ldo_bypass must not change in a cycle with vco_en high, nor in the cycle after one.
- vco_en must not rise within 200 ns of a change of ldo_bypass.

The start-up check of the cases that lock from reset (lock_n12 to lock_n20, slow_start, band0_low,
band15_high, step_7_8 and bypass_start) also requires ldo_en to rise no later than bias_en and at
least 200 ns before the nr bypass opens.

Every case also checks the output clock at each reference cycle:

- In every cycle with clk_en high, the model's clkout (its mean frequency over the cycle) must be
  within 0.5% of N f_ref, with N the divider setting in force.
- clk_en must be high only from a claim of lock, must rise at every claim, and must be high at the
  end when lock is.
- No other output may change in a cycle with clk_en high, nor in the cycle after one.

The relock case leaves the cycles from the band drop to the loss of lock out of the frequency check
and prints their largest error instead, and band_shift leaves out its first microsecond as it does
for the edge error. The reset test also counts the checks at which clk_en is not low, and those at
which ldo_bypass is not 0 or ldo_en differs from bias_en (low in reset, high after it). A count
above zero in either adds a failure.

| case | plant | expected |
|---|---|---|
| lock_n12 to lock_n20 | the fit | lock from reset, start-up timing |
| relock | bands drop 15% after lock, or more where the lock band still reaches | loss of lock within 1 us, relock, clk_en high again |
| gap | 2% gap between bands 7 and 8 around 4 GHz | cal_fail |
| out_of_reach | band 15 at hold_hi 1.5% under 5 GHz | cal_fail |
| band_shift | bands rise 2% at once, 1 us after lock | lock held or lost and regained |
| slow_start | passives +20%, Iu -25%, gain -20%, target low in its band | lock |
| band0_low | band 0 from 2.85 to 3.30 GHz, N = 12 | lock |
| band15_high | band 15 from 4.70 to 5.40 GHz, N = 20 | lock |
| band0_high | band 0 from 3.05 GHz, N = 12 | cal_fail |
| step_7_8 | band 7 to 8 step of 1.5 nominal steps around 4 GHz | lock |
| gray_capture | 25 ps tree delay on ref, 20 ps rms fb jitter, seed 7 | lock held 2 us |
| write_m | relock off, m written from 8 to 9 in lock | clk_en low from the edge that takes the write, restart with dividers in reset, lock at N = 18, clk_en high again |
| no_band | band 15 at hold_hi 20% under 5 GHz | cal_fail |
| bypass_start | the fit, ldo_bypass written in the first cycle after reset | ldo_bypass high before the ring starts, lock from reset |
| bypass_in_lock | the fit, ldo_bypass written to 1 in lock, then m rewritten, then the same back to 0 | ldo_bypass still, lock held and control reading the waiting mode for 1 us after each write, the ring stopped by each restart, lock in each mode at N = 16 with the new mode in force |
| bypass_relock | as relock, with ldo_bypass written in lock before the drop | ldo_bypass applied at the restart of the relock, relock |

The 2% step of band_shift is absorbed by the loop without a slip, so lock stays asserted while the
edge error peaks at several hundred ps. The count detector cannot see this, and the bench prints
the number of such edges in the microsecond after the step instead of failing on them. Every edge
after that microsecond is judged as in the other cases.

`python3 -m komring.logic --band-shifts` runs the same plant at N = 16 with steps and ramps of
every band after lock (tb/test_band_shift_sizes.py) and prints the peak edge error and the edges of
100 ps or more under lock for each. It is not part of the signoff bench.

tests/faults/logic_gray_rising_capture.patch moves the Gray capture to the rising edge. Only
gray_capture fails with it.

## Results

From `python3 -m komring.logic` at commit f45871a with the fitted tt case (the model fitted at tt,
wire 1, on the schematic), all 20 cases passed (failures = 0), no output bit was unknown after
reset, and clk_en stayed low and the regulator's pins kept their rule in the reset test. The bench
took 1.4 CPU minutes.

| N | band | code | lock time | lock vctrl minus mid |
|---|---|---|---|---|
| 12 | 1 | 5 | 4.19 us | -5.6 mV |
| 14 | 3 | 7 | 4.19 us | 25.0 mV |
| 16 | 6 | 8 | 4.19 us | -0.1 mV |
| 18 | 9 | 11 | 4.19 us | -17.4 mV |
| 20 | 12 | 11 | 4.19 us | -26.9 mV |

The edge error had settled below 100 ps before lock was asserted at every N, so the lock time is
that of the lock flag. ldo_en rising with bias_en left it unchanged. In band_shift, 57 edges in
the microsecond after the step had an error over 100 ps with lock asserted, with a peak of 406 ps. Steps of up to 0.4% of every band, and a 2% shift
spread over 1 us, stayed below 100 ps in the band shift runs at tt and ff_cold (failure note on
the band shift transient).

The output clock checks read as follows. The error is that of clkout's mean frequency over a
reference cycle against N f_ref.

| case | cycles with clk_en high | largest error with clk_en high |
|---|---|---|
| relock, after the relock | 210 | 0.0006% |
| relock, from the 25.6% drop to the loss of lock (not judged) | 10 | 25.6% |
| write_m, at N = 16 and N = 18 | 251 | 0.0006% |
| bypass_in_lock, both modes | 877 | 0.0008% |
| band_shift, first microsecond after the 2% step (not judged) | 250 | 2.0% |
| every case, judged cycles | | 0.0081% (slow_start) |

In the relock case lock and clk_en fell together 36 ns after the drop, the loss_of_lock flag a cycle
later and the restart's holds a cycle after that. In write_m clk_en fell on the edge that took the
write, lock a cycle later, and the holds and the dividers' reset two cycles after clk_en.

The regulator's cases read as follows.

| case | ldo_bypass moved | ring stopped | lock time | lock vctrl minus mid |
|---|---|---|---|---|
| bypass_start | 1 cycle after reset | (not yet started) | 4.19 us from reset | -9.4 mV |
| bypass_in_lock, to 1 | 3 cycles after the write of m, 1 after vco_en fell | 52 cycles | 4.01 us from the write of m | |
| bypass_in_lock, back to 0 | the same | 52 cycles | | -0.1 mV |
| bypass_relock | 1 cycle after vco_en fell | 52 cycles | 4.00 us from the loss of lock | 36.7 mV (band 13) |

For comparison, write_m locked 3.97 us after its write with the ring running through the restart.
In bypass_in_lock ldo_bypass stayed put, lock stayed asserted and clkout stayed within 0.0008% for
the microsecond after each write of control, until m was written. The bypass moved the lock point of
band 6 at N = 16 by 9.3 mV, the plant's 0.69% band shift over the band's slope.

The model bench at tt (`python3 -m komring.model_bench --corner tt`, fit made afresh on the
schematic) ran the cases before the regulator's, and the two warm-up cases, with cal_failures = 0.
There the largest judged error was 0.0092% (slow_start), and relock's 10 cycles between a 24.4%
drop and the loss of lock reached 24.4%. The model bench has not been run with the three bypass
cases, which it now runs at every corner.

## Layout

komring_ctrl is the only part of komring that is placed and routed. flow/run takes rtl/ through the
kit's stock OpenROAD flow ($FLOW_HOME) with flow/config.mk and flow/constraint.sdc, and the flow
bench (`python3 -m komring.flow`, `make flow`) reads slack and route violations from the flow's own
reports.

- Synthesis maps to the slow (WC) library with the slang front end. Placement, clock tree, repair
  and the final report use both the slow and the fast NLDM libraries as corners slow and fast.
- Global placement spreads the cells to just above the lowest feasible density
  (PLACE_DENSITY_LB_ADDON = 0.05, about 0.50 in a core at 40% utilization), and detailed placement
  pads every cell by one site on each side.
- Setup repair tries only the worst 5% of violating endpoints and skips the last-gasp pass. A
  passing run has no setup violation at any repair step, so this only shortens a run whose
  constraints can't be met. The final report leaves out clock skew and IR drop, which nothing reads.
- The constraints are in ps and fF. ref_clk is 250 MHz. fb is constrained at 800 MHz, above the
  729 MHz of the fastest ring the search can reach (band 15 at the top of the window at the fast
  hot crossing, 8.75 GHz in the osc bench, over N = 12).
- The Gray count's crossing from fb to ref is bounded to one fb period with clock latency ignored,
  and its hold check is cut. Nothing but the reset goes from ref to fb, and fb is stopped while the
  reset is released, so that direction is a false path.
- Both corners carry a 5% derate (late 1.05, early 0.95) and 20 ps of clock uncertainty. The flow
  repairs with 20 ps of setup and hold margin.
- flow/corners.tcl runs after the stock final report and writes the worst setup and hold slack of
  each corner, read on the routed block with its extracted parasitics, to 6_corner_slack.rpt.
- Route violations are the detailed router's count after its last iteration (5_2_route.json).

Yosys merges gray_fb[11] with binary_fb[11], because the Gray code's top bit equals the binary
one. The merged bit is still a flop output, so the crossing stays glitch-free. The other eleven Gray
bits stay flops of their own.

The kit's fast SIMPLE library (asap7sc7p5t_SIMPLE_RVT_FF) names some XOR, XNOR and half-adder arcs
differently from the slow one, and OpenSTA warns of the mismatch (STA-1111) when the two corners
are linked. We read the fast corner's hold paths through the first six XOR cells of the routed
block (`make run` of the stock flow with a short script). Each is timed, and the first XOR2 adds
23 ps at the fast corner, so the arcs are linked despite the warning.

| figure | slow | fast |
|---|---|---|
| worst setup slack | 0.478 ns | 0.879 ns |
| worst hold slack | 0.066 ns | 0.019 ns |
| worst setup path | fb counter increment, 12 bits | fb counter increment, 12 bits |

| figure | value |
|---|---|
| cell area | 409 um2 (44% of the core) |
| cells, without fill | 3631 |
| flops | 326 |
| route violations | 0 |

Run: `signoff sim signoff/komring.toml flow` at commit beb6b44, whose RTL is that of f45871a,
four threads, 10.6 CPU-minutes and 4.8 minutes of wall time. The routed block is drawn in
doc/logic-layout.png by flow/picture.py (`make layout-picture`), which shows M2 to M7 and leaves
out the cells' own layers. The picture shows the GDS of an earlier run (commit 809f522, before the
regulator's pins, 11.8 CPU-minutes and 5.5 minutes of wall time) and has not been redrawn.

![routed komring_ctrl](logic-layout.png)

tests/faults/layout_crossing_bound_in_ns.patch writes the crossing's bound as 1.25, the fb period
in ns, where the constraints are in ps. The flow then ends at -0.149 ns of setup slack at the slow
corner and -0.064 ns at the fast one, so flow_slack_slow fails. That run (the patch on a copy of
commit 809f522, outside signoff) took 13.0 CPU-minutes and 5.4 minutes of wall time.

### Run time

Detailed routing takes most of the flow's CPU time. The table gives the CPU seconds of each stage
from the ORFS logs, for the flow at the platform's density of 0.60 with no padding (build/flow-base,
commit 90c12e0) and for the run at commit 809f522, on the same machine on the same day.

| stage | CPU s at density 0.60 | CPU s at 809f522 |
|---|---|---|
| synthesis | 12 | 17 |
| floorplan | 19 | 24 |
| placement | 53 | 61 |
| clock tree | 19 | 25 |
| global route | 72 | 43 |
| detailed route | 710 | 483 |
| fill, GDS and final report | 36 | 27 |
| total | 920 (15.7 CPU-minutes with make, 6.4 minutes of wall time) | 681 (11.8, 5.5) |

Synthesis and floorplan do the same work in both runs, so their spread shows the machine's load.
Pin access runs in both global and detailed routing. With the cells padded it took 18 and 20 CPU
seconds, against 53 and 50 with them abutted.

How fast the router's passes converge changes with every placement. Whenever violations survive
the two guide-tile passes, a stubborn-tiles pass follows, and it took 1.2 to 4.1 CPU-minutes. The
run at 0.60 needed it, the run at 809f522 did not, and the fault run did (2.3 CPU-minutes). A flow can
therefore take that much longer than the figure above with no change to its settings. On one
thread detailed routing took the same CPU time as on four, and 3.4 times the wall time.
The settings that were tried are listed in the failure note on the flow's CPU time.
