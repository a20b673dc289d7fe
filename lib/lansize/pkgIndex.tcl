package ifneeded lansize::reading 0.1 [list source [file join $dir reading.tcl]]
package ifneeded lansize::spec 0.1 [list source [file join $dir spec.tcl]]
package ifneeded lansize::cascade 0.1 [list source [file join $dir cascade.tcl]]
package ifneeded lansize::tables 0.1 [list source [file join $dir tables.tcl]]
