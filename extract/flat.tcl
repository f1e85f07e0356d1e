# flat extraction of one cell from its built GDS, every capacitor and no resistance, fingers
# written one by one; the caller sets cell and gds
crashbackups stop
drc off
if {[catch {
    gds read $gds
    if {[cellname list exists $cell] eq 0} { error "$gds holds no cell $cell" }
    load $cell
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell

    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract no resistance
    extract do aliases
    extract all
    ext2spice -o ${cell}_flat.spice
} problem]} {
    puts "extraction failed: $problem"
    exit 1
}
quit -noprompt
