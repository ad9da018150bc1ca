model   $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
options {reltol=1e-4}
