# more.tcl --
#	The second file of beta: an output written through zibel::file.

package require zibel::file

# zibel::beta::save --
proc zibel::beta::save {file text} {
    zibel::file write $file $text
}
