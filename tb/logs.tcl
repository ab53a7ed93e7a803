namespace eval logs {}

proc logs::read {path} {
    if {![file isfile $path]} {
        error "no log $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

# The count printed as "NAME = N" once in a log that ends by $finish. A line that
# starts with NAME and does not parse is an error, as is a missing or repeated one.
proc logs::figure {text name} {
    set values {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {![regexp "^\\s*$name\\M" $line]} {
            continue
        }
        if {![regexp "^$name = (\\d+)$" $line -> value]} {
            error "unparsed line: $line"
        }
        lappend values [scan $value %d]
    }
    switch -- [llength $values] {
        0 {error "no line '$name = N'"}
        1 {}
        default {error "[llength $values] lines '$name = N'"}
    }
    if {![regexp -line {\$finish called at \d+} $text]} {
        error "the simulation ended without \$finish"
    }
    return [lindex $values 0]
}

# Lines of failed checks, for the report
proc logs::failed {text} {
    lmap line [split $text \n] {
        if {![regexp {^(FAIL|UNKNOWN)\M} $line]} {
            continue
        }
        set line
    }
}
