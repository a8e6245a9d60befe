
# zibel::beta::trimmed --
#	Reaches alpha's private command.
proc zibel::beta::trimmed {t} {
    zibel::alpha::Hidden $t
}
