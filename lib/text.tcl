namespace eval balvane {}

# Whole text of a file. LABEL, when given, starts the message of a missing
# file.
proc balvane::read_text {path {label ""}} {
    if {![file isfile $path]} {
        error "[expr {$label eq "" ? "" : "$label: "}]$path does not exist"
    }
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# A file written whole or not at all: the text goes to a temporary file
# beside it, which is then renamed over it. Returns the path.
proc balvane::write_text {path text} {
    file mkdir [file dirname $path]
    set temporary $path.[pid].tmp
    set channel [open $temporary w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
    file rename -force $temporary $path
    return $path
}
