# beta.tcl --
#	The first file of beta: it uses alpha by its public command.

package provide zibel::beta 0.1
package require zibel::alpha

namespace eval zibel::beta {
    namespace export greet save
    namespace ensemble create
    variable count 0
}

# zibel::beta::greet --
proc zibel::beta::greet {file} {
    variable count
    incr count
    zibel::alpha hello $file
}
