grid A X positive_unate -slews {0.01 5} -loads {0.0005 5}
