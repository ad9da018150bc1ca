model   $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
corner  tt_025C_1v80 -section typical -vdd 1.80 -temp 25
