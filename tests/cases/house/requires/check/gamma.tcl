
# zibel::gamma::greeting --
#	Names alpha's command without package require zibel::alpha.
proc zibel::gamma::greeting {file} {
    zibel::alpha hello $file
}
