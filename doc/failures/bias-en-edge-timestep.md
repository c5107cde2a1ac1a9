# bias: time step stalls on the en edge

## Seen

benches/bias_check.sp stopped with "Timestep too small ... trouble with node en" a few hundred ps after en rose, at ss_cold and ff_cold (wire 1), with a 20 ps en edge and a 100 ps maximum step. ngspice still exited with code 0 and the figures read as if the bias had not started. Maximum steps of 20 and 50 ps failed the same way. Which corner failed moved with small changes to the netlist, so no single device was at fault.

## Cause

The en edge couples several nodes that are held only by off devices (bp, od, tap, pb) a few tens of mV above vdd. Newton then fails at the kit devices around them and the step collapses. With en low at ss_cold the operating point did not solve either (every node NaN after gmin and source stepping), for the same reason.

## Fix

The testbench starts with en high, where the operating point solves at every corner, then takes en low and high again with 100 ps edges, which stand for the register that drives en. The maximum step is 5 ps. It then runs at all seven corners and crossings.
