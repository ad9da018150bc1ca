grid A X positive_unate -slews {0.01} -loads {0.0005 0.01}
