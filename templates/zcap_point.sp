* point @ID@, output capacitance with the driver off, output ramp @EDGE@
alter @vin[pwl] = [ 0 @VOFF@ @TSTOP@ @VOFF@ ]
alter @vhold[pwl] = [ 0 @VSTART@ @T1@ @VSTART@ @T2@ @VEND@ ]
alter cload c=1e-21
alter vvpwr dc=@VDD@
alter vvpb dc=@VDD@
@SIDE_ALTERS@
option temp=@TEMP@
tran @STEP@ @TSTOP@
meas tran temper find v(temper) at=@T_SAMPLE@
meas tran supply find v(vpwr) at=@T_SAMPLE@
meas tran charge integ i(vhold) from=@T_SAMPLE@ to=@T_END@
echo "actis @ID@ temper = $&temper"
echo "actis @ID@ supply = $&supply"
echo "actis @ID@ charge = $&charge"
destroy all
