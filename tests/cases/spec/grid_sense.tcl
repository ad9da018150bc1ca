grid A X non_unate -slews {0.01 0.5} -loads {0.0005 0.01}
