echo "balvane point @POINT@"
@ALTERS@
destroy all
tran @TSTEP@ @TSTOP@
meas tran delay trig v(@INPUT@) val=@INPUT_LEVEL@ @INPUT_EDGE@=1 targ v(@OUTPUT@) val=@OUTPUT_LEVEL@ @OUTPUT_EDGE@=1
meas tran transition trig v(@OUTPUT@) val=@SLEW_FROM@ @OUTPUT_EDGE@=1 targ v(@OUTPUT@) val=@SLEW_TO@ @OUTPUT_EDGE@=1
let settle = v(@OUTPUT@)[length(time)-1]
print settle
meas tran start find v(@OUTPUT@) at=@EDGE_START@
