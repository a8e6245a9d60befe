# npn13G2 at @CORNER@ (@SECTION@, @TEMP@ °C)

Made by `bin/zibel hbt -corner @CORNER@` (also run by `bin/zibel run`); this copy:
Zibel @REVISION@, @DATE@, command `@COMMAND@`;
every figure comes from that run's own ngspice runs, self-heating off
(selft=0) for the fits.  Table file: `npn13G2.tsv`.

## Look-up table

@TABLE@
## How each figure was fitted, and its residual

Windows: the ideal window of ln Ic (local ideality within 0.5 % of its
least), the knee window (above it up to the rated current), the base
current window (up to the top of the ideal window).  The knee on the
external axis is the same fit with Re = 0; Re Ie at the knee is the
voltage that the correction takes off there.

@FITS@
## Rows not extracted

@MISSING@
## Proofs (Zibel specification, section 4.3)

@PROOFS@
## Pictures

@PICTURES@
