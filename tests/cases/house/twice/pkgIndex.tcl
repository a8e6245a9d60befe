# A second row that lists a file of beta.
package ifneeded zibel::delta 0.1 [list apply {{dir files} {}} $dir {beta/more.tcl}]
