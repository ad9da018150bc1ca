grid A Y negative_unate -slews {0.01 0.5} -loads {0.0005 0.05}
