# A row whose file is not there.
package ifneeded zibel::delta 0.1 [list apply {{dir files} {}} $dir {delta/delta.tcl}]
