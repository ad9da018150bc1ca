grid A X positive_unate -slews {0.01 0.5} -loads {0.0005 abc}
