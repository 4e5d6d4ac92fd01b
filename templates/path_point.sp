* path @ID@
@ALTERS@
alter vvpwr dc=@VDD@
option temp=@TEMP@
tran @STEP@ @TSTOP@
meas tran temper find v(temper) at=@T_SAMPLE@
meas tran supply find v(vpwr) at=@T_SAMPLE@
meas tran before find v(@OUT_NODE@) at=@T1@
meas tran after find v(@OUT_NODE@) at=@T_END@
meas tran delay trig v(@IN_NODE@) val=@VIN@ td=@T1@ @EDGE@=1 targ v(@OUT_NODE@) val=@VOUT@ td=@T1@ cross=1
meas tran second when v(@OUT_NODE@)=@VOUT@ td=@T1@ cross=2
echo "actis @ID@ temper = $&temper"
echo "actis @ID@ supply = $&supply"
echo "actis @ID@ before = $&before"
echo "actis @ID@ after = $&after"
echo "actis @ID@ delay = $&delay"
echo "actis @ID@ second = $&second"
destroy all
