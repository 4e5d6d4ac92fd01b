ebufn_8 output capacitance with the driver off, from a constant current
* A current source charges Z from one rail towards the other; C = I dt / dV between the 20% and
* 80% levels. TE_B is high and A low, as in the charge-over-swing runs of actis characterise.
.lib "@MODEL@" tt
.include "@NETLIST@"
vvpwr vpwr 0 @VDD@
vvpb vpb 0 @VDD@
vvgnd vgnd 0 0
vvnb vnb 0 0
vte te_b 0 @VDD@
va a 0 0
xdut a te_b vgnd vnb vpb vpwr z sky130_fd_sc_hd__ebufn_8
icharge 0 z pwl(0 0 10p 0 11p @CURRENT@)
.ic v(z)=@START@
.control
set num_threads=1
option temp=@TEMP@
tran 0.5p 3n
meas tran tlow when v(z)=@LOW@ @EDGE@=1
meas tran thigh when v(z)=@HIGH@ @EDGE@=1
let capacitance = abs(@CURRENT@ * (thigh - tlow) / (@HIGH@ - @LOW@))
print capacitance
.endc
.end
