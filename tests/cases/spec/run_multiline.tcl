# corners
model   $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice

corner  tt_025C_1v80 -section tt \
        -vdd 1.80 -temp 25
corner  ss_100C_1v60 -section ss \
        -vdd 1.60
drift   -table_pct 1.0 -table_ps 0.5 -crossing_ps 0.5 -level_mv 1.0 -mse_pct 10
