echo "balvane point @POINT@"
@ALTERS@
destroy all
tran @TSTEP@ @TSTOP@
meas tran charge integ i(V@INPUT@) from=@RAMP_FROM@ to=@RAMP_TO@
