# Shared steps of the leaf layout scripts, sourced by each under Magic in build/layout

# Start a new top cell in the working folder, on the kit's grid
proc start_leaf {name} {
    drc off
    snap internal
    load $name -force
    select top cell
    # Clear what a previous run saved, so that the script alone defines the cell.
    erase *
    select clear
}

# Write the cell as .mag, GDS and a LEF abstract, and a flat copy for its picture
# A failed write ends Magic with a non-zero status, so make stops.
proc finish_leaf {name} {
    select top cell
    if {[catch {
        save $name
        gds write $name.gds
        lef write $name.lef -hide
        flatten ${name}_flat
        load ${name}_flat
        save ${name}_flat
    } message]} {
        puts stderr "writing $name failed: $message"
        # Use exit, because Magic's quit ends with status 0 whatever it is given.
        exit 1
    }
    puts "wrote $name.mag, $name.gds, $name.lef and ${name}_flat.mag in [pwd]"
    quit -noprompt
}
