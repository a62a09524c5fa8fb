# paths from the project's root, where make lef runs
set gds build/layout/jqr_vco.gds
set lef build/layout/jqr_vco.lef
# each port's direction and use
set pins {
    EN input signal
    IREF input signal
    VTUNE input signal
    CODE2 input signal
    CODE1 input signal
    CODE0 input signal
    OUT output signal
    VDD inout power
    VSS inout ground
}

if {[catch {
    gds readonly true
    gds read $gds
    if {[cellname list exists jqr_vco] eq 0} { error "$gds holds no cell jqr_vco" }
    load jqr_vco
    select top cell
    port makeall
    foreach {name direction use} $pins {
        if {[port $name index] eq ""} { error "jqr_vco has no label $name" }
        port $name class $direction
        port $name use $use
    }
    file delete -force $lef
    lef write $lef -hide
    if {![file exists $lef]} { error "Magic wrote no $lef" }
} message]} {
    puts stderr "error: $message"
    exit 1
}
puts "wrote $lef"
quit -noprompt
