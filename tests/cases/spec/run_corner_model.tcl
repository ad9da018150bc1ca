model   $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
corner  tt_025C_1v80 -section tt -vdd 1.80 -temp 25
corner  ss_100C_1v60 -section ss -vdd 1.60 -temp 100 \
        -model $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice
