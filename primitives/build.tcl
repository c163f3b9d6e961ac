# Build every primitive instance
#
# Run in Magic with the sky130A technology.  REUPRIM_SWEEP names the sweep
# (primitives/sweep.tcl) and REUPRIM_BUILD the output folder (build).

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require reuprim

set sweep [expr {[info exists env(REUPRIM_SWEEP)] ? $env(REUPRIM_SWEEP) : [file join $root primitives sweep.tcl]}]
set folder [file normalize [expr {[info exists env(REUPRIM_BUILD)] ? $env(REUPRIM_BUILD) : [file join $root build]}]]

# Read the sweep
if {[catch {source $sweep} message] || ![info exists instances]} {
    puts stderr "build: cannot read the sweep $sweep: $message"
    exit 1
}
if {[llength $instances] % 3 != 0 || [llength $instances] == 0} {
    puts stderr "build: the sweep $sweep must list name, generator and parameters for each instance"
    exit 1
}

# Build each instance, stopping at the first error
# Flush each line, so that make shows every cell as it is built
fconfigure stdout -buffering line

set count 0
foreach {name generator parameters} $instances {
    if {[catch {reuprim::build_instance $name $generator $parameters $folder} message]} {
        puts stderr "build: $message"
        exit 1
    }
    incr count
    puts "build: $name"
}
puts "build: $count instances in $folder"
exit 0
