* point @ID@, input @EDGE@
alter @vin[pwl] = [ 0 @VSTART@ @T1@ @VSTART@ @T2@ @VEND@ ]
alter cload c=@LOAD@
alter vvpwr dc=@VDD@
alter vvpb dc=@VDD@
@SIDE_ALTERS@
@PRECHARGE@
option temp=@TEMP@
tran @STEP@ @TSTOP@
meas tran temper find v(temper) at=@T_SAMPLE@
meas tran supply find v(vpwr) at=@T_SAMPLE@
meas tran delay trig v(@PIN_NODE@) val=@VIN@ td=@T1@ @EDGE@=1 targ v(@OUT_NODE@) val=@VOUT@ td=@T1@ @OUT_EDGE@=1
meas tran transition trig v(@OUT_NODE@) val=@TR_FROM@ td=@T1@ @OUT_EDGE@=1 targ v(@OUT_NODE@) val=@TR_TO@ td=@T1@ @OUT_EDGE@=1
meas tran level find v(@OUT_NODE@) at=@T_END@
meas tran charge integ i(vin) from=@T_SAMPLE@ to=@T_END@
echo "actis @ID@ temper = $&temper"
echo "actis @ID@ supply = $&supply"
echo "actis @ID@ delay = $&delay"
echo "actis @ID@ transition = $&transition"
echo "actis @ID@ level = $&level"
echo "actis @ID@ charge = $&charge"
@START@
destroy all
