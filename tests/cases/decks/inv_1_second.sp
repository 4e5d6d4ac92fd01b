* Second deck for inv_1: 0.122474 ns input slew, 0.00952062 pF load, supply and temperature filled in by the test
* Written apart from templates/arc.sp: a PULSE source, a current sense source and .measure cards.

.lib "@MODEL@" tt
.include "@NETLIST@"
.temp @TEMP@
.option temp=@TEMP@
* One thread, as every run of the project: two runs of two threads each on two cores spin
* against each other and take 25 times as long.
.options num_threads=1

* 20 to 80% slew of 0.122474 ns is a 0 to 100% ramp of 0.122474 / 0.6 ns
.param ramp=0.204123n

vsupply vdd 0 @VDD@
vdrive drive 0 pulse(0 @VDD@ 0.1n {ramp} {ramp} @HALF@ {2*@HALF@})
vsense drive in 0
xinv in 0 0 vdd vdd out sky130_fd_sc_hd__inv_1
cout out 0 9.52062f

.tran 0.5p {2*@HALF@}
.measure tran fall_delay trig v(in) val=@MID@ rise=1 targ v(out) val=@MID@ fall=1
.measure tran rise_delay trig v(in) val=@MID@ fall=1 targ v(out) val=@MID@ rise=1
.measure tran rise_charge integ i(vsense) from=0.05n to={@HALF@}
.measure tran fall_charge integ i(vsense) from={@HALF@+0.05n} to={2*@HALF@}
.end
