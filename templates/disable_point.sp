echo "balvane point @POINT@"
@ALTERS@
destroy all
tran @TSTEP@ @TSTOP@
let on = i(V@OUTPUT@)[0]
print on
let threshold = on * @SHARE@
meas tran edge when v(@INPUT@)=@INPUT_LEVEL@ @INPUT_EDGE@=1
meas tran off when i(V@OUTPUT@)=threshold cross=1
let delay = off - edge
print delay
let settle = i(V@OUTPUT@)[length(time)-1]
print settle
