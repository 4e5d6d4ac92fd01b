* point @ID@, disable on input @EDGE@, output held at @HOLD@ V
alter @vin[pwl] = [ 0 @VSTART@ @T1@ @VSTART@ @T2@ @VEND@ ]
alter @vhold[pwl] = [ 0 @HOLD@ @TSTOP@ @HOLD@ ]
alter vvpwr dc=@VDD@
alter vvpb dc=@VDD@
@SIDE_ALTERS@
option temp=@TEMP@
tran @STEP@ @TSTOP@
meas tran temper find v(temper) at=@T_SAMPLE@
meas tran supply find v(vpwr) at=@T_SAMPLE@
meas tran ibefore find v(drive) at=@T_SAMPLE@
let itenth = ibefore * 0.1
let ininety = ibefore * 0.9
meas tran tcross when v(@PIN_NODE@)=@VIN@ td=@T1@ @EDGE@=1
* The current can dip under a tenth and come back, so the delay ends at its last fall through it
meas tran toff when v(drive)=$&itenth td=@T1@ fall=LAST
meas tran tninety when v(drive)=$&ininety td=@T1@ fall=1
meas tran iafter find v(drive) at=@T_END@
meas tran charge integ i(vin) from=@T_SAMPLE@ to=@T_END@
echo "actis @ID@ temper = $&temper"
echo "actis @ID@ supply = $&supply"
echo "actis @ID@ current = $&ibefore"
echo "actis @ID@ cross = $&tcross"
echo "actis @ID@ off = $&toff"
echo "actis @ID@ ninety = $&tninety"
echo "actis @ID@ remaining = $&iafter"
echo "actis @ID@ charge = $&charge"
destroy all
