# tenphasor package index

package ifneeded tenphasor::bench    0.1 [list source [file join $dir bench.tcl]]
package ifneeded tenphasor::char     0.1 [list source [file join $dir char.tcl]]
package ifneeded tenphasor::cli      0.1 [list source [file join $dir cli.tcl]]
package ifneeded tenphasor::model    0.1 [list source [file join $dir model.tcl]]
package ifneeded tenphasor::record   0.1 [list source [file join $dir record.tcl]]
package ifneeded tenphasor::size     0.1 [list source [file join $dir size.tcl]]
package ifneeded tenphasor::spice    0.1 [list source [file join $dir spice.tcl]]
package ifneeded tenphasor::symmetry 0.1 [list source [file join $dir symmetry.tcl]]
package ifneeded tenphasor::topology 0.1 [list source [file join $dir topology.tcl]]

package ifneeded tenphasor 0.1 {
    package require tenphasor::bench
    package require tenphasor::char
    package require tenphasor::cli
    package require tenphasor::model
    package require tenphasor::record
    package require tenphasor::size
    package require tenphasor::spice
    package require tenphasor::symmetry
    package require tenphasor::topology
    package provide tenphasor 0.1
}
