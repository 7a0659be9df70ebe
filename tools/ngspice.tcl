# ngspice runs for command benches

namespace eval ngspice {}

# write the kit's model loaders beside the decks
proc ngspice::init {folder} {
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set out [open [file join $folder .spiceinit] w]
    puts $out "set num_threads=1"
    puts $out "set ng_nomodcheck"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $out "osdi [file join $osdi $model.osdi]"
    }
    close $out
}

# deck head: corner, cells and the top level
# From the default start the direct Newton iteration of this circuit needs more than its default
# 100 iterations, and at some codes of the slow corner gmin stepping, source stepping and the
# transient operating point all fail where 1000 direct iterations converge. Given the nodesets
# of a nearby operating point, the direct iteration converges in a few steps.
# While en is high the comparator's storage switches are open, so its storage nodes reach DC only
# through the leakage of off switches; at the slow corner, at -20 C, that leaves the matrix so near
# singular that every operating point of the whole circuit failed the direct iteration, gmin
# stepping and source stepping before the transient operating point found it. A 1 Tohm shunt on
# every node (1 pA at 1 V, a time constant of 0.5 s on the 500 fF storage) gives those nodes a DC
# path and the direct iteration converges.
proc ngspice::head {title {options "method=gear reltol=1e-4"} {nodesets ""}} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} { error "$name is not set; run this bench through signoff" }
    }
    set root [file normalize [file join [file dirname [info script]] ..]]
    set lines [list $title \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        ".include [file join $root spice husvec.spice]" \
        ".options $options itl1=1000 rshunt=1e12"]
    if {$nodesets ne ""} { lappend lines ".include $nodesets" }
    return [join $lines \n]
}

# operating point of a circuit as nodesets for later decks of the same circuit
proc ngspice::nodesets {name circuit} {
    set folder $::env(SIGNOFF_DIR)
    set values [file join $folder $name.op]
    set deck [join [list [head "$name operating point"] $circuit \
        ".control" "set num_threads=1" "op" "print all > $values" ".endc" ".end"] \n]
    run ${name}_op $deck
    set lines {}
    set file [open $values]
    foreach line [split [read $file] \n] {
        # node voltages only; device-internal nodes and branch currents take no nodeset
        if {[regexp {^\s*([^\s#]+) = (\S+)$} $line -> node value]} {
            lappend lines ".nodeset v($node)=[measure::number $node $value]"
        }
    }
    close $file
    if {[llength $lines] < 10} { error "only [llength $lines] node voltages in $values" }
    set path [file join $folder $name.nodeset]
    set out [open $path w]
    puts $out [join $lines \n]
    close $out
    return $path
}

# run one deck in the bench folder and return what ngspice printed
proc ngspice::run {name deck} {
    set folder $::env(SIGNOFF_DIR)
    set path [file join $folder $name.sp]
    set out [open $path w]
    puts $out $deck
    close $out
    puts "running $name"
    flush stdout
    set status [catch {exec -ignorestderr ngspice -b $path 2>@1} output]
    set log [open [file join $folder $name.log] w]
    puts $log $output
    close $log
    if {$status} { error "ngspice failed on $name, see [file join $folder $name.log]" }
    set problem [ngspice::problem $output]
    if {$problem ne ""} { error "ngspice reported '$problem' in $name" }
    return $output
}

# The first line of a log that makes its results void, or "". A singular matrix met while an
# operating point is sought is forgiven when the same analysis then reports that gmin stepping,
# source stepping or the transient operating point converged; nothing else is.
proc ngspice::problem {output} {
    set pending ""
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error|timestep too small|no convergence} $line]} { return $line }
        if {[regexp -nocase {singular matrix} $line]} {
            if {$pending eq ""} { set pending $line }
        } elseif {[regexp -nocase {gmin stepping completed|source stepping completed|transient op finished successfully} $line]} {
            set pending ""
        } elseif {[regexp {^Doing analysis at TEMP} $line] && $pending ne ""} {
            return $pending
        }
    }
    return $pending
}

# rows of numbers printed as 'tag number number ...'
proc ngspice::records {output tag columns} {
    set rows {}
    foreach line [split $output \n] {
        if {[lindex $line 0] ne $tag} { continue }
        set values [lrange $line 1 end]
        if {[llength $values] != $columns} {
            error "record '$line' has [llength $values] values, $columns expected"
        }
        foreach value $values { measure::number $tag $value }
        lappend rows $values
    }
    if {[llength $rows] == 0} { error "no '$tag' record in the output" }
    return $rows
}
