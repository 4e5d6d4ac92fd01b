* point @ID@, input rising
alterparam vdd=@VDD@
alterparam cload=@LOAD@
alterparam vstart=0
alterparam vend=@VDD@
alterparam tfull=@TFULL_RISE@
alterparam t1=@T1@
reset
alter vvpwr dc=@VDD@
alter vvpb dc=@VDD@
option temp=@TEMP@
tran @STEP@ @TSTOP_1@
meas tran temper find v(temper) at=@T_SAMPLE@
meas tran supply find v(vpwr) at=@T_SAMPLE@
meas tran delay_1 trig v(@PIN_NODE@) val=@VIN_RISE@ td=@T1@ rise=1 targ v(@OUT_NODE@) val=@VOUT_1@ td=@T1@ @EDGE_1@=1
meas tran transition_1 trig v(@OUT_NODE@) val=@TR_FROM_1@ td=@T1@ @EDGE_1@=1 targ v(@OUT_NODE@) val=@TR_TO_1@ td=@T1@ @EDGE_1@=1
meas tran level_1 find v(@OUT_NODE@) at=@T_END_1@
meas tran charge_1 integ i(vin) from=@T_SAMPLE@ to=@T_END_1@
echo "actis @ID@ temper = $&temper"
echo "actis @ID@ supply = $&supply"
echo "actis @ID@ delay_1 = $&delay_1"
echo "actis @ID@ transition_1 = $&transition_1"
echo "actis @ID@ level_1 = $&level_1"
echo "actis @ID@ charge_1 = $&charge_1"
destroy all
* point @ID@, input falling
alterparam vstart=@VDD@
alterparam vend=0
alterparam tfull=@TFULL_FALL@
reset
alter vvpwr dc=@VDD@
alter vvpb dc=@VDD@
option temp=@TEMP@
tran @STEP@ @TSTOP_2@
meas tran temper_2 find v(temper) at=@T_SAMPLE@
meas tran supply_2 find v(vpwr) at=@T_SAMPLE@
meas tran delay_2 trig v(@PIN_NODE@) val=@VIN_FALL@ td=@T1@ fall=1 targ v(@OUT_NODE@) val=@VOUT_2@ td=@T1@ @EDGE_2@=1
meas tran transition_2 trig v(@OUT_NODE@) val=@TR_FROM_2@ td=@T1@ @EDGE_2@=1 targ v(@OUT_NODE@) val=@TR_TO_2@ td=@T1@ @EDGE_2@=1
meas tran level_2 find v(@OUT_NODE@) at=@T_END_2@
meas tran charge_2 integ i(vin) from=@T_SAMPLE@ to=@T_END_2@
echo "actis @ID@ temper_2 = $&temper_2"
echo "actis @ID@ supply_2 = $&supply_2"
echo "actis @ID@ delay_2 = $&delay_2"
echo "actis @ID@ transition_2 = $&transition_2"
echo "actis @ID@ level_2 = $&level_2"
echo "actis @ID@ charge_2 = $&charge_2"
destroy all
