cell fake_inv {Y {!A}}
cell fake_buf -driver {X {A}}
