ACTIS second deck @CELL@ @NETLIST@ @ARC@
* One transient of check-tristate, kept apart from the arc decks of the characteriser.
* Z's starting level comes from the operating point, or from .ic where the driver starts off.

@MODELS@
.include "@NETLIST_FILE@"
.temp @TEMP@

vvpwr vpwr 0 @VDD@
vvpb vpb 0 @VDD@
vvgnd vgnd 0 0
vvnb vnb 0 0
va a 0 @A_SOURCE@
vteb te_b 0 @TE_B_SOURCE@
xdut @PORTS@ @CELL@
cload z 0 @LOAD@
@Z_START@
btemper temper 0 v=temper

.control
set num_threads=1
tran @STEP@ @TSTOP@ 0 @STEP@
meas tran temper find v(temper) at=@T_SAMPLE@
meas tran supply find v(vpwr) at=@T_SAMPLE@
meas tran delay trig v(@IN_NODE@) val=@VIN@ td=@T1@ @IN_EDGE@=1 targ v(z) val=@VOUT@ td=@T1@ @OUT_EDGE@=1
meas tran transition trig v(z) val=@TR_FROM@ td=@T1@ @OUT_EDGE@=1 targ v(z) val=@TR_TO@ td=@T1@ @OUT_EDGE@=1
meas tran level find v(z) at=@T_END@
echo "tristate temper = $&temper"
echo "tristate supply = $&supply"
echo "tristate delay = $&delay"
echo "tristate transition = $&transition"
echo "tristate level = $&level"
.endc
.end
