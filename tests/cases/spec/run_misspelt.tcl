model   $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
corners tt_025C_1v80 -section tt -vdd 1.80 -temp 25
