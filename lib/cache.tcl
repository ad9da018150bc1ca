package require sha256

namespace eval balvane::cache {
    variable file_hashes [dict create]
    variable ngspice_version ""
}

proc balvane::cache::sha256_text {text} {
    return [sha2::sha256 -hex [encoding convertto utf-8 $text]]
}

# File hashes are kept for the life of the process, keyed by path, size and
# modification time, because the model closure alone is several megabytes.
# The time has whole seconds only, so a file modified in the current second
# is hashed again on every call: an edit later in that second keeps the stamp.
proc balvane::cache::file_hash {path} {
    variable file_hashes
    if {![file isfile $path]} {
        error "cache: included file $path does not exist"
    }
    set now [clock seconds]
    file stat $path info
    set stamp [list $path $info(size) $info(mtime)]
    if {$info(mtime) >= $now} {
        return [sha2::sha256 -hex -filename $path]
    }
    if {![dict exists $file_hashes $stamp]} {
        dict set file_hashes $stamp [sha2::sha256 -hex -filename $path]
    }
    return [dict get $file_hashes $stamp]
}

# Every file that a SPICE file pulls in through .include, .inc and .lib,
# followed recursively. Relative paths are taken from the including file's
# folder, as ngspice does.
proc balvane::cache::closure {path {seen {}}} {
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

    foreach line [split $text \n] {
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
        set seen [closure $target $seen]
    }
    return $seen
}

proc balvane::cache::ngspice_version {} {
    variable ngspice_version
    if {$ngspice_version eq ""} {
        set output [exec ngspice --version 2>@1]
        foreach line [split $output \n] {
            if {[regexp {ngspice-\S+} $line]} {
                set ngspice_version [string trim $line " *"]
                break
            }
        }
        if {$ngspice_version eq ""} {
            error "cache: no version line in 'ngspice --version'"
        }
    }
    return $ngspice_version
}

# The key covers the deck, every file in its include closure, the simulator
# version and the options.
proc balvane::cache::key {deck_text included_files options {version ""}} {
    if {$version eq ""} {
        set version [ngspice_version]
    }
    set parts [list deck [sha256_text $deck_text] version $version options $options]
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

# Returns the stored dict, or an empty string on a miss. A damaged entry is
# deleted and counts as a miss.
proc balvane::cache::fetch {folder key} {
    set path [entry_path $folder $key]
    if {![file exists $path]} {
        return ""
    }
    set channel [open $path r]
    fconfigure $channel -translation lf -encoding utf-8
    set text [read $channel]
    close $channel

    if {![regexp {^(.*)\nbalvane-cache-end ([0-9a-f]{64})\n$} $text -> body digest]
        || [sha256_text $body] ne $digest
        || [catch {dict size $body}]
        || ![dict exists $body exit_code]} {
        file delete $path
        return ""
    }
    return $body
}
