scope ci   {tt_025C_1v80 {fake_inv}}
scope full {tt_025C_1v80 {fake_inv}}
