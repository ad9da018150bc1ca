options {reltol=1e-4}
corner  tt_025C_1v80 -section tt -vdd 1.80 -temp 25
