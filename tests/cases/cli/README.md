# tests/cases/cli

Inputs that tests/cli.test wrote for itself: the command line's cases,
run as child processes of bin/zibel with a controlled environment.

- `stub.sh`: the text of a stand-in program.  The tests copy it, as
  `ngspice`, `magic`, `xargs`, `sta` and `yosys`, into a folder of their own
  that is the child's whole PATH, less the one program a case leaves out.
  A command line that passed its checks by mistake would meet these
  stand-ins, which print one line and exit 1, not the real programs.
- `not_a_folder.txt`: a file, given as `-out` (and as the folder above an
  `-out`) to be refused.
- `internal.tcl`: runs bin/zibel with one command of zibel::cli replaced, for
  errors that the command line itself cannot make: an internal error with
  no error code whose message spans two lines, a division by zero, a POSIX
  error, and a print of the stamp's command; and, without bin/zibel, a
  print of its own environment (that a child's environment is the test's
  alone).
