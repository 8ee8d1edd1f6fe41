# ------------------------------------------------------------------
# rename.tcl: instance names that the final SPEF can annotate
# ------------------------------------------------------------------

# The tree builder names its buffers after the clock net (clkbuf_0_ph[0]).
# OpenSTA reads such a name in the final SPEF as a bus bit and leaves the
# whole tree without parasitics, so every instance name that ends in an
# index loses its brackets before extraction.
foreach inst [[ord::get_db_block] getInsts] {
    set name [$inst getName]
    if {[regexp {\[[0-9]+\]$} $name]} {
        set new_name [string map {[ _ ] {}} $name]
        if {![$inst rename $new_name]} {
            error "rename.tcl: $name cannot become $new_name"
        }
    }
}
