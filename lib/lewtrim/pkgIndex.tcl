package ifneeded lewtrim 0.1 [list apply {{dir} {
    foreach file {usage.tcl spice.tcl run.tcl spec.tcl result.tcl bench.tcl wires.tcl write.tcl device.tcl twoport.tcl characterise.tcl check.tcl model.tcl size.tcl density.tcl} {
        source [file join $dir $file]
    }
    package provide lewtrim 0.1
}} $dir]
