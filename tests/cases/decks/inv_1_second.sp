* Second deck for inv_1 at 1.80 V, 25 C: 0.122474 ns input slew, 0.00952062 pF load
* Written apart from templates/arc.sp: a PULSE source, a current sense source and .measure cards.

.lib "@MODEL@" tt
.include "@NETLIST@"
.temp 25
.option temp=25

* 20 to 80% slew of 0.122474 ns is a 0 to 100% ramp of 0.122474 / 0.6 ns
.param ramp=0.204123n

vsupply vdd 0 1.8
vdrive drive 0 pulse(0 1.8 0.1n {ramp} {ramp} 3n 8n)
vsense drive in 0
xinv in 0 0 vdd vdd out sky130_fd_sc_hd__inv_1
cout out 0 9.52062f

.tran 0.5p 6n
.measure tran fall_delay trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1
.measure tran rise_delay trig v(in) val=0.9 fall=1 targ v(out) val=0.9 rise=1
.measure tran rise_charge integ i(vsense) from=0.05n to=3.0n
.measure tran fall_charge integ i(vsense) from=3.05n to=6.0n
.end
