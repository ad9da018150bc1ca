# refined grid
grid A X positive_unate -slews {0.01 0.5 1.5} -loads {0.0005 0.01}
grid A Y negative_unate \
    -slews {0.01 1.5} -loads {0.0005 0.02 0.3}
