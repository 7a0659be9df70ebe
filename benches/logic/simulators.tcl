# simulator runs of the logic benches

namespace eval logic {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

# run folder from signoff, or the build folder outside it
proc logic::folder {} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build logic]
    }
    file mkdir $folder
    return [file normalize $folder]
}

proc logic::source_file {path} {
    variable root
    set file [file join $root $path]
    if {![file readable $file]} { error "$path is missing" }
    return $file
}

proc logic::require {args} {
    foreach tool $args {
        if {[auto_execok $tool] eq ""} { error "$tool is not installed" }
    }
}

# one tool run, with its output kept in a log; a non-zero exit is an error
proc logic::run {label log args} {
    set status [catch {exec {*}$args >& $log} message]
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$status} {
        set tail [lrange [split [string trim $text] \n] end-5 end]
        error "$label: [file tail [lindex $args 0]] failed ($message)\n[join $tail \n]\nsee $log"
    }
    return $text
}

# the single 'name = N' line of a run, a count
proc logic::count {label text name} {
    set values [regexp -all -inline -line "^$name = (.*)\$" $text]
    if {[llength $values] != 2} {
        error "$label printed [expr {[llength $values] / 2}] lines '$name = N', not one"
    }
    set value [string trim [lindex $values 1]]
    if {![string is integer -strict $value] || $value < 0} {
        error "$label printed '$name = $value', which is not a count"
    }
    return $value
}

# progress lines of a simulation, without its figure line
proc logic::show {label text name} {
    foreach line [split $text \n] {
        if {[regexp "^(- |$name = )|\\\$finish" $line] || [string trim $line] eq ""} continue
        puts "$label: $line"
    }
}

proc logic::main {body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
