ACTIS disable deck @CELL@ @NETLIST@ @ARC@
* Z is held 10% of the supply inside the driven rail through a 0 V ammeter. The TE_B ramp and
* the ammeter current go to a file, and check-tristate finds both crossings itself.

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
vammeter z zhold 0
vhold zhold 0 @HOLD@
btemper temper 0 v=temper

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran @STEP@ @TSTOP@ 0 @STEP@
meas tran temper find v(temper) at=@T_SAMPLE@
meas tran supply find v(vpwr) at=@T_SAMPLE@
wrdata @WAVE_FILE@ v(te_b) i(vammeter)
echo "tristate temper = $&temper"
echo "tristate supply = $&supply"
.endc
.end
