model   $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
corner  tt_025C_1v80 -section tt -vdd 1.80 -temp 25
corner  tt_n40C_1v80 -section tt -vdd 1.8 -temp -40 -header tt_025C_1v80
