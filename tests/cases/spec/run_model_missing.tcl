options {reltol=1e-4}
model   $PDK_ROOT/sky130A/libs.tech/combined/missing.lib.spice
corner  tt_025C_1v80 -section tt -vdd 1.80 -temp 25
