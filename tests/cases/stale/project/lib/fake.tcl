namespace eval balvane::fake {
    variable level 1
}
