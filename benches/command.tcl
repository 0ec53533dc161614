# Command benches: settings from signoff's environment, and one ngspice run in a folder

package require fileutil

namespace eval command {}

# Settings
# Under signoff the header, netlist, folder and supply come from its environment,
# and options on the command line override them. Returns a dict keyed by the
# option names without their dash; the numbers named are checked to be positive.

proc command::settings {script arguments options numbers {settings {}}} {
    foreach {name variable} {header SIGNOFF_HEADER netlist SIGNOFF_NETLIST directory SIGNOFF_DIR vdd SIGNOFF_VDD} {
        if {[info exists ::env($variable)]} {
            dict set settings $name $::env($variable)
        }
    }
    set options [concat {-header -netlist -directory -vdd} $options]
    set usage "usage: tclsh $script ?[join $options { VALUE? ?}] VALUE?"
    if {[llength $arguments] % 2} {
        error $usage
    }
    foreach {option value} $arguments {
        if {$option ni $options} {
            error $usage
        }
        dict set settings [string range $option 1 end] $value
    }

    foreach name {header netlist directory vdd} {
        if {![dict exists $settings $name] || [dict get $settings $name] eq ""} {
            error "no $name given"
        }
    }
    foreach name {header netlist} {
        if {![file isfile [dict get $settings $name]]} {
            error "no $name file [dict get $settings $name]"
        }
    }
    foreach name [concat vdd $numbers] {
        if {[dict exists $settings $name]} {
            set number [dict get $settings $name]
            if {![string is double -strict $number] || $number <= 0} {
                error "$name '$number' is not a positive number"
            }
        }
    }
    return $settings
}

# ngspice run
# One single-threaded batch run of NAME.sp in its own folder. Returns what ngspice
# printed, which is also left in ngspice.log.

proc command::ngspice {directory name deck} {
    file mkdir $directory
    fileutil::writeFile -translation lf [file join $directory $name.sp] $deck
    fileutil::writeFile [file join $directory .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=10\n"
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $directory
    try {
        exec ngspice -b $name.sp >& ngspice.log
    } trap CHILDSTATUS {- options} {
        error "ngspice exited with status [lindex [dict get $options -errorcode] 2], see [file join $directory ngspice.log]"
    } finally {
        cd $here
    }
    return [fileutil::cat [file join $directory ngspice.log]]
}
