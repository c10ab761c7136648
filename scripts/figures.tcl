# Figures that a bench printed as "name = number", read from its run log

# A missing log gives no figures; the caller reports what it lacks.
proc read_figures {path} {
    set figures {}
    if {![file exists $path]} {return $figures}
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    close $handle
    return $figures
}
