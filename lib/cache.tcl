namespace eval balvane::cache {
    variable file_hashes [dict create]
    variable ngspice_versions [dict create]
    variable sha256sum [lindex [auto_execok sha256sum] 0]
}

# Text goes through sha256sum as well: tcllib's sha256 in plain Tcl took 24 s
# to check the trailers of seven cached decks.
proc balvane::cache::sha256_text {text} {
    variable sha256sum
    if {$sha256sum eq ""} {
        error "cache: sha256sum is not installed, so no text can be hashed"
    }
    set channel [open |[list $sha256sum] r+]
    fconfigure $channel -translation binary
    puts -nonewline $channel [encoding convertto utf-8 $text]
    chan close $channel write
    set output [read $channel]
    if {[catch {close $channel} message]} {
        error "cache: sha256sum failed on a text: $message"
    }
    if {![regexp {^([0-9a-f]{64})\s} $output -> digest]} {
        error "cache: sha256sum printed no digest for a text: $output"
    }
    return $digest
}

# File hashes are kept for the life of the process, keyed by path, size and
# modification time, because the model closure alone is several megabytes.
# The time has whole seconds only, so a file modified in the current second
# is hashed again on every call: an edit later in that second keeps the stamp.
proc balvane::cache::file_hash {path} {
    variable file_hashes
    if {![file isfile $path]} {
        error "cache: $path does not exist, so it cannot be hashed"
    }
    set now [clock seconds]
    file stat $path info
    set stamp [list $path $info(size) $info(mtime)]
    if {$info(mtime) >= $now} {
        return [file_digest $path]
    }
    if {![dict exists $file_hashes $stamp]} {
        dict set file_hashes $stamp [file_digest $path]
    }
    return [dict get $file_hashes $stamp]
}

# Files are hashed by coreutils' sha256sum, because tcllib's sha256 in plain
# Tcl takes about 50 s for the ngspice binary and 20 s for the model closure.
proc balvane::cache::file_digest {path} {
    variable sha256sum
    if {$sha256sum eq ""} {
        error "cache: sha256sum is not installed, so $path cannot be hashed"
    }
    if {[catch {exec $sha256sum -- $path} output]} {
        error "cache: sha256sum could not hash $path: $output"
    }
    if {![regexp {^([0-9a-f]{64})\s} $output -> digest]} {
        error "cache: sha256sum printed no digest for $path: $output"
    }
    return $digest
}

# Every file that a SPICE file pulls in through .include, .inc and .lib,
# followed recursively. Relative paths are taken from the including file's
# folder, as ngspice does.
proc balvane::cache::closure {path {seen {}}} {
    variable closures
    if {[llength $seen] == 0} {
        set root [file normalize $path]
        if {[info exists closures] && [dict exists $closures $root]} {
            lassign [dict get $closures $root] files stamps
            if {[Stamps $files] eq $stamps} {
                return $files
            }
        }
        set files [Closure $path]
        set stamps [Stamps $files]
        if {[lsearch -exact $stamps fresh] < 0} {
            dict set closures $root [list $files $stamps]
        }
        return $files
    }
    Closure $path $seen
}

# Size and modification time of every file, or "fresh" for one modified in
# the current second, whose stamp cannot be trusted yet
proc balvane::cache::Stamps {files} {
    set now [clock seconds]
    lmap path $files {
        if {[catch {file stat $path info}]} {
            list missing
        } elseif {$info(mtime) >= $now} {
            list fresh
        } else {
            list $info(size) $info(mtime)
        }
    }
}

# The root is checked here and every included file by its includer, so that
# a missing file is reported with the line that names it.
proc balvane::cache::Closure {path {seen {}}} {
    set path [file normalize $path]
    if {[lsearch -exact $seen $path] >= 0} {
        return $seen
    }
    if {![file isfile $path]} {
        error "cache: included file $path does not exist"
    }
    lappend seen $path
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp -nocase {^\s*\.(include|inc|lib)\s+("[^"]+"|'[^']+'|\S+)(\s+\S+)?} $line -> kind target section]} {
            continue
        }
        set target [string trim $target {"'}]
        if {[string tolower $kind] eq "lib" && $section eq ""} {
            # ".lib SECTION" opens a section; only ".lib FILE SECTION" names a file
            continue
        }
        if {[file pathtype $target] ne "absolute"} {
            set target [file join [file dirname $path] $target]
        }
        set target [file normalize $target]
        if {![file isfile $target]} {
            error "cache: $path:$number includes $target, which does not exist"
        }
        set seen [Closure $target $seen]
    }
    return $seen
}

# The ngspice that PATH gives, as a real file: symbolic links are followed to
# their target. A wrapper script stays as it is, because it is what runs.
proc balvane::cache::ngspice_binary {} {
    set found [lindex [auto_execok ngspice] 0]
    if {$found eq ""} {
        error "cache: no ngspice on PATH"
    }
    set path [file normalize $found]
    set hops 0
    while {![catch {file type $path} type] && $type eq "link"} {
        if {[incr hops] > 40} {
            error "cache: ngspice at $found is a loop of symbolic links"
        }
        set path [file normalize [file join [file dirname $path] [file readlink $path]]]
    }
    if {![file isfile $path]} {
        error "cache: ngspice at $found leads to $path, which is not a file"
    }
    return $path
}

proc balvane::cache::ngspice_hash {} {
    return [file_hash [ngspice_binary]]
}

# Kept per binary path, size and modification time, as file hashes are, so
# that an ngspice replaced under the same path is asked again.
proc balvane::cache::ngspice_version {} {
    variable ngspice_versions
    set binary [ngspice_binary]
    file stat $binary info
    set stamp [list $binary $info(size) $info(mtime)]
    if {$info(mtime) >= [clock seconds] || ![dict exists $ngspice_versions $stamp]} {
        set output [exec ngspice --version 2>@1]
        set version ""
        foreach line [split $output \n] {
            if {[regexp {ngspice-\S+} $line]} {
                set version [string trim $line " *"]
                break
            }
        }
        if {$version eq ""} {
            error "cache: no version line in 'ngspice --version'"
        }
        dict set ngspice_versions $stamp $version
    }
    return [dict get $ngspice_versions $stamp]
}

# The key covers the deck, every file in its include closure, the simulator
# version and binary, and the options. VERSION and BINARY_HASH stand in for
# the installed ngspice when given.
proc balvane::cache::key {deck_text included_files options {version ""} {binary_hash ""}} {
    if {$version eq ""} {
        set version [ngspice_version]
    }
    if {$binary_hash eq ""} {
        set binary_hash [ngspice_hash]
    }
    set parts [list deck [sha256_text $deck_text] version $version ngspice $binary_hash options $options]
    set files {}
    foreach root $included_files {
        foreach path [closure $root] {
            if {[lsearch -exact $files $path] < 0} {
                lappend files $path
            }
        }
    }
    foreach path [lsort $files] {
        lappend parts $path [file_hash $path]
    }
    return [sha256_text [join $parts \n]]
}

proc balvane::cache::entry_path {folder key} {
    return [file join $folder [string range $key 0 1] $key.txt]
}

# An entry holds the exit code and both streams, closed by a trailer with the
# hash of what precedes it, so that a truncated or edited entry is refused.
proc balvane::cache::store {folder key exit_code stdout stderr} {
    set body [list exit_code $exit_code stdout $stdout stderr $stderr]
    set path [entry_path $folder $key]
    file mkdir [file dirname $path]
    set temporary $path.[pid].tmp
    set channel [open $temporary w]
    fconfigure $channel -translation lf -encoding utf-8
    puts $channel $body
    puts -nonewline $channel "balvane-cache-end [sha256_text $body]\n"
    close $channel
    file rename -force $temporary $path
    return $path
}

# Returns the stored dict, or an empty string on a miss. A damaged or
# unreadable entry is reported on standard error, removed and counted as a
# miss, so that its deck is simulated again.
proc balvane::cache::fetch {folder key} {
    set path [entry_path $folder $key]
    if {[catch {file lstat $path info} message options]} {
        if {[lindex [dict get $options -errorcode] 1] ne "ENOENT"} {
            Refuse $path unreadable [Reason $message $options]
        }
        return ""
    }
    if {[catch {Read $path} text options]} {
        Refuse $path unreadable [Reason $text $options]
        return ""
    }

    set problem ""
    if {![regexp {^(.*)\nbalvane-cache-end ([0-9a-f]{64})\n$} $text -> body digest]} {
        set problem "no trailer"
    } elseif {[sha256_text $body] ne $digest} {
        set problem "trailer hash does not match"
    } elseif {[catch {dict size $body}]} {
        set problem "body is not a dict"
    } else {
        foreach field {exit_code stdout stderr} {
            if {![dict exists $body $field]} {
                set problem "no $field"
                break
            }
        }
    }
    if {$problem ne ""} {
        Refuse $path damaged $problem
        return ""
    }
    return $body
}

proc balvane::cache::Read {path} {
    set channel [open $path r]
    try {
        fconfigure $channel -translation lf -encoding utf-8
        return [read $channel]
    } finally {
        close $channel
    }
}

# A directory in place of an entry is removed with its contents, because
# store cannot rename a finished entry over it.
proc balvane::cache::Refuse {path state reason} {
    set line "cache: entry $path is $state ($reason)"
    if {[catch {file delete -force -- $path} message options]} {
        append line " and could not be removed ([Reason $message $options])"
    }
    puts stderr "$line, so its deck is simulated again"
}

# Brief reason for a failed file operation, on one line
proc balvane::cache::Reason {message options} {
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "POSIX" && [llength $code] >= 3} {
        return [lindex $code 2]
    }
    return [string map {\n " "} $message]
}
